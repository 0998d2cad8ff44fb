`timescale 1ns / 1ps

module seq_tb;

  parameter int DWELL = 2;
  parameter int SEED = 1234;
  parameter int RANDOM_CYCLES = 4000;

  localparam realtime PERIOD = 31.25;

  typedef enum {ISOLATE, TRANSMIT, RECEIVE, ILLEGAL} mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic tx_en = 1'b0;
  logic tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on;

  int failures = 0;
  int checks = 0;
  bit armed = 1'b0;

  seq #(.DWELL(DWELL)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .tx_en(tx_en),
    .tx_series_on(tx_series_on),
    .tx_shunt_on(tx_shunt_on),
    .rx_series_on(rx_series_on),
    .rx_shunt_on(rx_shunt_on)
  );

  always #(PERIOD / 2) clk = !clk;

  function automatic mode_t mode_now();
    case ({tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on})
      4'b0101: return ISOLATE;
      4'b1001: return TRANSMIT;
      4'b0110: return RECEIVE;
      default: return ILLEGAL;
    endcase
  endfunction

  function automatic string mode_name(mode_t mode);
    case (mode)
      ISOLATE: return "isolate";
      TRANSMIT: return "transmit";
      RECEIVE: return "receive";
      default: return "illegal";
    endcase
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  task automatic expect_mode(string label, int edge_number, mode_t expected);
    mode_t mode = mode_now();
    checks++;
    if (mode != expected)
      fail($sformatf("%s: %s after edge %0d, expected %s", label, mode_name(mode), edge_number, mode_name(expected)));
  endtask

  // Icarus gets $isunknown of a concatenation wrong, so the reduction is used
  always @(tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on, armed)
    if (armed && (^{tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on}) === 1'bx)
      fail($sformatf("unknown output %b%b%b%b", tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on));

  always @(tx_series_on, rx_series_on)
    if (tx_series_on === 1'b1 && rx_series_on === 1'b1)
      fail("both series arms on");

  // reference synchroniser, held is its output just before each edge
  logic reference_first, reference_mode, held;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference_first <= 1'b0;
      reference_mode <= 1'b0;
      held <= 1'b0;
    end else begin
      reference_first <= tx_en;
      reference_mode <= reference_first;
      held <= reference_mode;
    end

  // cycle monitor
  mode_t previous = ISOLATE;
  int edges = 0;
  bit after_reset = 1'b1;

  always @(negedge rst_n) begin
    #0.001;
    armed = 1'b1;
    checks++;
    if (mode_now() != ISOLATE)
      fail($sformatf("%s 1 ps after reset was asserted", mode_name(mode_now())));
    previous = ISOLATE;
    edges = 0;
    after_reset = 1'b1;
  end

  always @(posedge rst_n)
    edges = 0;

  always @(posedge clk) begin
    mode_t mode;
    int limit;
    #1;
    mode = mode_now();
    if (armed) begin
      checks++;
      if (mode == ILLEGAL)
        fail($sformatf("illegal output %b%b%b%b", tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on));
      else if (!rst_n) begin
        if (mode != ISOLATE)
          fail($sformatf("%s during reset", mode_name(mode)));
      end else begin
        edges++;
        if (previous == ISOLATE) begin
          limit = after_reset ? 2 + DWELL : DWELL;
          if (edges < limit && mode != ISOLATE)
            fail($sformatf("made %s after %0d clocks in isolate, expected %0d", mode_name(mode), edges, limit));
          else if (edges >= limit && mode != (held ? TRANSMIT : RECEIVE))
            fail($sformatf("%s after %0d clocks in isolate with tx_en synchronised at %b", mode_name(mode), edges, held));
        end else if (held == (previous == TRANSMIT)) begin
          if (mode != previous)
            fail($sformatf("left %s for %s with no mode change", mode_name(previous), mode_name(mode)));
        end else if (mode != ISOLATE) begin
          fail($sformatf("went from %s to %s without isolate", mode_name(previous), mode_name(mode)));
        end else begin
          edges = 0;
          after_reset = 1'b0;
        end
      end
      previous = mode;
    end
  end

  // stimulus helpers, edge 0 is the edge before the call
  task automatic after_edge(realtime delay);
    @(posedge clk);
    #(delay);
  endtask

  // count edges of tx_en, each 1 ns after a clock edge
  task automatic flip_each_clock(int count);
    repeat (count) begin
      after_edge(1);
      tx_en = ~tx_en;
    end
  endtask

  task automatic expect_steady(string label, mode_t mode, int count);
    for (int edge_number = 1; edge_number <= count; edge_number++) begin
      @(posedge clk);
      #2;
      expect_mode(label, edge_number, mode);
    end
  endtask

  task automatic expect_turn(string label, mode_t from, int break_edge, mode_t to);
    for (int edge_number = 1; edge_number < break_edge + DWELL + 4; edge_number++) begin
      @(posedge clk);
      #2;
      if (edge_number < break_edge)
        expect_mode(label, edge_number, from);
      else if (edge_number < break_edge + DWELL)
        expect_mode(label, edge_number, ISOLATE);
      else
        expect_mode(label, edge_number, to);
    end
  endtask

  task automatic expect_release(string label, mode_t to);
    for (int edge_number = 1; edge_number < 2 + DWELL + 4; edge_number++) begin
      @(posedge clk);
      #2;
      expect_mode(label, edge_number, edge_number < 2 + DWELL ? ISOLATE : to);
    end
  endtask

  task automatic random_run();
    int seed = SEED;
    int offset;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      offset = 2 + $unsigned($random(seed)) % 26;
      #(offset);
      case ($unsigned($random(seed)) % 16)
        0, 1, 2: tx_en = !tx_en;
        3: begin
          tx_en = !tx_en;
          #(1 + $unsigned($random(seed)) % 3);
          tx_en = !tx_en;
        end
        4: if ($unsigned($random(seed)) % 8 == 0) begin
          rst_n = 1'b0;
          #1;
          rst_n = 1'b1;
        end
        default: ;
      endcase
    end
  endtask

  initial begin
    if (DWELL < 2) begin
      $display("FAIL the directed cases need DWELL of at least 2");
      $display("seq_tb: 0 checks, 1 failures");
      $finish;
    end

    // reset before the first clock
    #3 rst_n = 1'b0;
    #2;
    expect_mode("reset", 0, ISOLATE);
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    expect_release("release low", RECEIVE);

    // transmit and receive, mode edge 1 ns after edge 0
    after_edge(1);
    tx_en = 1'b1;
    expect_turn("to transmit", RECEIVE, 3, TRANSMIT);
    after_edge(1);
    tx_en = 1'b0;
    expect_turn("to receive", TRANSMIT, 3, RECEIVE);
    after_edge(30);
    tx_en = 1'b1;
    expect_turn("late edge", RECEIVE, 3, TRANSMIT);

    // second edge inside the dwell, back to the old mode
    flip_each_clock(2);
    expect_turn("return inside dwell", TRANSMIT, 2, TRANSMIT);
    expect_steady("return inside dwell", TRANSMIT, 6);

    // three edges, one sequence
    flip_each_clock(3);
    expect_turn("three edges", TRANSMIT, 1, RECEIVE);
    expect_steady("three edges", RECEIVE, 6);
    flip_each_clock(3);
    expect_turn("three edges", RECEIVE, 1, TRANSMIT);
    expect_steady("three edges", TRANSMIT, 6);

    // pulses shorter than a clock
    after_edge(5);
    tx_en = 1'b0;
    #10 tx_en = 1'b1;
    expect_steady("pulse between edges", TRANSMIT, 8);
    after_edge(PERIOD - 5);
    tx_en = 1'b0;
    after_edge(5);
    tx_en = 1'b1;
    expect_turn("pulse across an edge", TRANSMIT, 2, TRANSMIT);
    expect_steady("pulse across an edge", TRANSMIT, 6);
    after_edge(1);
    tx_en = 1'b0;
    expect_turn("to receive", TRANSMIT, 3, RECEIVE);
    after_edge(PERIOD - 0.5);
    tx_en = 1'b1;
    after_edge(0.5);
    tx_en = 1'b0;
    expect_turn("1 ns pulse across an edge", RECEIVE, 2, RECEIVE);
    expect_steady("1 ns pulse across an edge", RECEIVE, 6);

    // reset in receive, released with tx_en high
    after_edge(7);
    rst_n = 1'b0;
    tx_en = 1'b1;
    #1;
    expect_mode("reset in receive", 0, ISOLATE);
    after_edge(12);
    rst_n = 1'b1;
    expect_release("release high", TRANSMIT);

    // reset inside the dwell
    after_edge(1);
    tx_en = 1'b0;
    repeat (3) @(posedge clk);
    #4 rst_n = 1'b0;
    #1;
    expect_mode("reset inside dwell", 0, ISOLATE);
    #10 rst_n = 1'b1;
    expect_release("release inside dwell", RECEIVE);

    // held reset, then a short one
    after_edge(3);
    rst_n = 1'b0;
    expect_steady("held reset", ISOLATE, 5);
    #3 rst_n = 1'b1;
    expect_release("release after held reset", RECEIVE);
    after_edge(9);
    rst_n = 1'b0;
    #2 rst_n = 1'b1;
    expect_release("short reset", RECEIVE);

    random_run();
    repeat (3 + DWELL + 2) @(posedge clk);
    #2;
    if (tx_en)
      expect_mode("end", 0, TRANSMIT);
    else
      expect_mode("end", 0, RECEIVE);

    $display("seq_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
