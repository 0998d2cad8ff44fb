`timescale 1ns / 1ps

// one power-up of the switch model: rst_n, clk and tx_en are x until each is given a level
module reset_case #(
  parameter realtime RESET_AT = 0.0,
  parameter logic RESET_BEFORE = 1'bx,
  parameter realtime CLOCK_AT = 0.0,
  parameter logic CLOCK_LEVEL = 1'b0,
  parameter realtime MODE_AT = 0.0
);

  localparam realtime PERIOD = 31.25;
  localparam realtime MODE_EVERY = 97.3;
  localparam int HELD_CLOCKS = 3;
  localparam int RUN_CLOCKS = 12;
  localparam int PRINT_LIMIT = 20;

  // -10 dBm on 50 ohm
  localparam real TONE = 0.1;

  logic clk, rst_n, tx_en;
  real vdd = 1.8;
  real tx = TONE, ant = TONE;
  real ant_out, rx;

  gleam_antenna dut (
    .tx(tx),
    .ant(ant),
    .ant_out(ant_out),
    .rx(rx),
    .tx_en(tx_en),
    .clk(clk),
    .rst_n(rst_n),
    .vdd(vdd)
  );

  int checks = 0;
  int unknown_outputs = 0;
  bit done = 1'b0;
  bit asserted = 1'b0;
  int clocks = 0;

  // an x to 0 change made at time 0 from an initial block is an event, which the reset flops see
  initial begin
    if (RESET_AT > 0.0) begin
      rst_n = RESET_BEFORE;
      #(RESET_AT);
    end
    rst_n = 1'b0;
    asserted = 1'b1;
  end

  initial begin
    #(CLOCK_AT);
    clk = CLOCK_LEVEL;
    forever #(PERIOD / 2) clk = !clk;
  end

  initial begin
    #(MODE_AT);
    tx_en = 1'b1;
    forever #(MODE_EVERY) tx_en = !tx_en;
  end

  always @(posedge clk)
    if (asserted)
      clocks++;

  function automatic int unknown_logic(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // NaN, and infinity too
  function automatic int unknown_real(real value);
    return value != value || value > 1.0e300 || value < -1.0e300;
  endfunction

  task automatic check(string label);
    int found;
    found = unknown_logic(dut.on_txser) + unknown_logic(dut.on_txsh) + unknown_logic(dut.on_rxser)
      + unknown_logic(dut.on_rxsh) + unknown_real(ant_out) + unknown_real(rx);
    checks++;
    unknown_outputs += found;
    if (found > 0 && unknown_outputs - found < PRINT_LIMIT)
      $display("UNKNOWN %m %0.3f ns, %s: outputs %b%b%b%b, ant_out %g, rx %g", $realtime, label, dut.on_txser,
               dut.on_txsh, dut.on_rxser, dut.on_rxsh, ant_out, rx);
  endtask

  initial begin
    wait (asserted);
    #0.001;
    for (int step = 0; step < 1000 && clocks == 0; step++) begin
      check("before the first clock edge");
      #0.5;
    end
    #1;
    check("after the first clock edge");
    repeat (HELD_CLOCKS) begin
      @(posedge clk);
      #1;
      check("reset held");
    end
    #6 rst_n = 1'b1;
    repeat (RUN_CLOCKS) begin
      @(posedge clk);
      #1;
      check("after the release");
    end
    done = 1'b1;
  end

endmodule

module seq_reset;

  localparam realtime TIME_LIMIT = 1.0e4;

  // reset from time 0, the clock starting low or with an edge from x, or power-up without reset
  // (rst_n high or x) until reset arrives
  reset_case #(.RESET_AT(0.0), .CLOCK_AT(10.0), .CLOCK_LEVEL(1'b0), .MODE_AT(20.0)) at_power_up ();
  reset_case #(.RESET_AT(0.0), .CLOCK_AT(5.0), .CLOCK_LEVEL(1'b1), .MODE_AT(40.0)) clock_from_x ();
  reset_case #(.RESET_AT(200.3), .RESET_BEFORE(1'b1), .CLOCK_AT(0.0), .CLOCK_LEVEL(1'b0), .MODE_AT(50.0)) late_reset ();
  reset_case #(.RESET_AT(100.3), .RESET_BEFORE(1'bx), .CLOCK_AT(0.0), .CLOCK_LEVEL(1'b0), .MODE_AT(0.0)) reset_from_x ();

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "seq_reset: still running after %0.0f ns of simulated time", TIME_LIMIT);
  end

  initial begin
    int checks, unknown_outputs;
    wait (at_power_up.done && clock_from_x.done && late_reset.done && reset_from_x.done);
    checks = at_power_up.checks + clock_from_x.checks + late_reset.checks + reset_from_x.checks;
    unknown_outputs = at_power_up.unknown_outputs + clock_from_x.unknown_outputs + late_reset.unknown_outputs
      + reset_from_x.unknown_outputs;

    // each case checks at least once before the first clock edge, once after it, and on every
    // clock while held and after the release
    if (at_power_up.checks < 17 || clock_from_x.checks < 17 || late_reset.checks < 17 || reset_from_x.checks < 17)
      $fatal(1, "seq_reset: a case made too few checks (%0d, %0d, %0d, %0d)", at_power_up.checks,
             clock_from_x.checks, late_reset.checks, reset_from_x.checks);
    $display("seq_reset: 4 cases, %0d checks of 6 outputs, %0d unknown", checks, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
