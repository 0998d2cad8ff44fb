`timescale 1ns / 1fs

module seq_bench;

  parameter int DWELL = 2;
  parameter int SEED = 1234;
  parameter int RANDOM_CYCLES = 1500;

  localparam realtime PERIOD = 31.25;
  localparam realtime STOPPED = 5000.0;
  localparam realtime TIME_LIMIT = 1.0e6;
  localparam int PRINT_LIMIT = 50;

  // -10 dBm on 50 ohm
  localparam real TONE = 0.1;

  // model bounds
  localparam real OVERLAP = 0.01;
  localparam real GAIN_BOUND_DB = 0.05;
  localparam real TX_ISOLATION_DB = -30.0;
  localparam real ISOLATE_DB = -20.0;
  localparam realtime PROBE_EVERY = 10.0;

  // arm indices of the core
  localparam int TXSER = 0, RXSER = 2;

  typedef enum {ISOLATE, TRANSMIT, RECEIVE, ILLEGAL} mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic tx_en = 1'b0;
  real vdd = 1.8;
  real tx = 0.0, ant = 0.0;
  real ant_out, rx;

  int failures = 0;
  int checks = 0;
  bit armed = 1'b0;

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

  defparam dut.sequencer.DWELL = DWELL;

  wire tx_series_on = dut.on_txser;
  wire tx_shunt_on = dut.on_txsh;
  wire rx_series_on = dut.on_rxser;
  wire rx_shunt_on = dut.on_rxsh;

  // clock, stopped between edges on request
  bit clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_running)
      clk = !clk;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "seq_bench: still running after %0.0f ns of simulated time", TIME_LIMIT);
  end

  function automatic mode_t mode_now();
    case ({tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on})
      4'b0101: return ISOLATE;
      4'b1001: return TRANSMIT;
      4'b0110: return RECEIVE;
      default: return ILLEGAL;
    endcase
  endfunction

  function automatic mode_t made(logic level);
    return level === 1'b1 ? TRANSMIT : RECEIVE;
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
    if (failures <= PRINT_LIMIT)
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

  // last move of tx_en, for edges in a clock edge's own time step
  logic tx_en_last = 1'b0, tx_en_before = 1'b0;
  realtime tx_en_moved_at = -1.0;
  int shared_steps = 0;

  always @(tx_en) begin
    tx_en_before = tx_en_last;
    tx_en_last = tx_en;
    tx_en_moved_at = $realtime;
  end

  // reference synchroniser, held is its output just before each edge. A tx_en edge in the
  // clock edge's own time step may be sampled either way, so the reference then takes the
  // sequencer's first stage, once it has checked that stage holds one of the two levels
  logic reference_first = 1'b0, reference_mode = 1'b0, held = 1'b0;

  always @(negedge rst_n) begin
    reference_first = 1'b0;
    reference_mode = 1'b0;
    held = 1'b0;
  end

  always @(posedge clk) begin
    realtime edge_time;
    logic sampled;
    edge_time = $realtime;
    sampled = tx_en;
    #0.000001;
    if (rst_n) begin
      if (tx_en_moved_at == edge_time) begin
        shared_steps++;
        if (dut.sequencer.sync_first !== tx_en_before && dut.sequencer.sync_first !== tx_en)
          fail($sformatf("synchroniser took %b from a tx_en edge from %b to %b", dut.sequencer.sync_first,
                         tx_en_before, tx_en));
        sampled = dut.sequencer.sync_first;
      end
      held = reference_mode;
      reference_mode = reference_first;
      reference_first = sampled;
    end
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

  // the model's series arms, sampled between its 0.25 ns steps
  int arm_samples = 0;
  bit overlapping = 1'b0;

  initial begin
    #0.125;
    forever begin
      arm_samples++;
      if (dut.core.a[TXSER] > OVERLAP && dut.core.a[RXSER] > OVERLAP) begin
        if (!overlapping)
          fail($sformatf("series arms conduct %.3f and %.3f together", dut.core.a[TXSER], dut.core.a[RXSER]));
        overlapping = 1'b1;
      end else
        overlapping = 1'b0;
      #0.25;
    end
  end

  // model gain once settled. Five of the slowest gate time constants bring the receive loss,
  // the slowest to settle, within 0.003 dB of its final value (0.05 dB is reached after 23 ns)
  realtime settle_time;
  realtime outputs_moved_at = 0.0;
  int output_moves = 0;
  bit gains_armed = 1'b0;
  real transmit_gain_db, receive_gain_db;
  int gain_checks [0:2] = '{0, 0, 0};

  always @(tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on) begin
    outputs_moved_at = $realtime;
    output_moves++;
  end

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // the tone goes on tx, then on ant, one at a time, because the model adds in amplitude the
  // waves that reach rx from both ports, so rx/ant with both on is not the isolation
  task automatic probe(output bit valid, output real through_db, output real receive_db);
    int moves = output_moves;
    tx = TONE;
    #0.3;
    through_db = db(ant_out / tx);
    tx = 0.0;
    ant = TONE;
    #0.25;
    receive_db = db(rx / ant);
    ant = 0.0;
    valid = output_moves == moves;
  endtask

  function automatic bit settled();
    return $realtime - outputs_moved_at >= settle_time;
  endfunction

  task automatic wait_settled(string label);
    for (int step = 0; step < 1000 && !settled(); step++)
      #1;
    if (!settled())
      $fatal(1, "seq_bench: %s never held still for %0.1f ns", label, settle_time);
  endtask

  task automatic take_reference(mode_t mode, output real gain_db);
    bit valid;
    real through_db, receive_db;
    wait_settled(mode_name(mode));
    probe(valid, through_db, receive_db);
    if (!valid || mode_now() != mode)
      $fatal(1, "seq_bench: the outputs moved while the %s reference was taken", mode_name(mode));
    gain_db = mode == TRANSMIT ? through_db : receive_db;
    checks++;
    if (!(gain_db > -3.0 && gain_db < 0.0))
      fail($sformatf("settled %s gain %.4f dB", mode_name(mode), gain_db));
  endtask

  initial begin
    bit valid;
    real through_db, receive_db;
    mode_t mode;
    for (int step = 1; ; step++) begin
      #(0.1 + step * PROBE_EVERY - $realtime);
      mode = mode_now();
      if (gains_armed && settled() && mode != ILLEGAL) begin
        probe(valid, through_db, receive_db);
        if (valid) begin
          gain_checks[mode]++;
          case (mode)
            TRANSMIT: begin
              if (!($abs(through_db - transmit_gain_db) <= GAIN_BOUND_DB))
                fail($sformatf("transmit gain %.4f dB against %.4f dB settled", through_db, transmit_gain_db));
              if (!(receive_db < TX_ISOLATION_DB))
                fail($sformatf("rx/ant %.2f dB in transmit", receive_db));
            end
            RECEIVE:
              if (!($abs(receive_db - receive_gain_db) <= GAIN_BOUND_DB))
                fail($sformatf("receive gain %.4f dB against %.4f dB settled", receive_db, receive_gain_db));
            default:
              if (!(through_db < ISOLATE_DB && receive_db < ISOLATE_DB))
                fail($sformatf("ant_out/tx %.2f dB and rx/ant %.2f dB in isolate", through_db, receive_db));
          endcase
        end
      end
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

  // a tx_en edge at offset from a clock edge, before it if negative
  task automatic flip_near_edge(realtime offset);
    @(posedge clk);
    #(PERIOD + offset);
    tx_en = !tx_en;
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

  // the edge where the break falls is not known, so only the end is checked here
  task automatic expect_final(string label);
    repeat (3 + DWELL + 2) @(posedge clk);
    #2;
    expect_mode(label, 3 + DWELL + 2, made(tx_en));
  endtask

  task automatic expect_stopped(string label, mode_t mode, realtime duration);
    for (int step = 1; step <= int'(duration / 100.0); step++) begin
      #100;
      expect_mode(label, step, mode);
    end
  endtask

  task automatic random_run();
    int seed = SEED;
    realtime offset;
    bit near;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      case ($unsigned($random(seed)) % 8)
        0, 1: offset = PERIOD + (int'($unsigned($random(seed)) % 2001) - 1000) * 0.001;
        2: offset = PERIOD;
        default: offset = 2 + $unsigned($random(seed)) % 26;
      endcase
      near = offset > PERIOD - 1.5;
      #(offset);
      case ($unsigned($random(seed)) % 16)
        0, 1, 2: tx_en = !tx_en;
        3: begin
          tx_en = !tx_en;
          #(1 + $unsigned($random(seed)) % 3);
          tx_en = !tx_en;
        end
        // a release on a clock edge has no defined outcome, so resets stay clear of the edges
        4: if (!near && $unsigned($random(seed)) % 8 == 0) begin
          rst_n = 1'b0;
          #1;
          rst_n = 1'b1;
        end
        default: ;
      endcase
    end
  endtask

  real offsets [0:8] = '{-1.0, -0.5, -0.1, -0.001, 0.0, 0.001, 0.1, 0.5, 1.0};

  initial begin
    if (DWELL < 2)
      $fatal(1, "seq_bench: the directed cases need DWELL of at least 2");
    #1;
    settle_time = 0.0;
    for (int arm = 0; arm < 4; arm++)
      if (5.0 * dut.core.tau_ns[arm] > settle_time)
        settle_time = 5.0 * dut.core.tau_ns[arm];

    // reset before the first clock
    #2 rst_n = 1'b0;
    #2;
    expect_mode("reset", 0, ISOLATE);
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    expect_release("release low", RECEIVE);
    take_reference(RECEIVE, receive_gain_db);

    // transmit and receive, mode edge 1 ns after edge 0
    after_edge(1);
    tx_en = 1'b1;
    expect_turn("to transmit", RECEIVE, 3, TRANSMIT);
    take_reference(TRANSMIT, transmit_gain_db);
    gains_armed = 1'b1;
    after_edge(1);
    tx_en = 1'b0;
    expect_turn("to receive", TRANSMIT, 3, RECEIVE);
    after_edge(30);
    tx_en = 1'b1;
    expect_turn("late edge", RECEIVE, 3, TRANSMIT);

    // edges at and within 1 ns of a clock edge, both ways
    foreach (offsets[index]) begin
      for (int turn = 0; turn < 2; turn++) begin
        flip_near_edge(offsets[index]);
        if (offsets[index] == 0.0)
          expect_final($sformatf("edge on a clock edge, %s", tx_en ? "to transmit" : "to receive"));
        else
          expect_turn($sformatf("edge %.3f ns from a clock edge", offsets[index]), made(!tx_en), 3,
                      made(tx_en));
        expect_steady("near edge", made(tx_en), 2);
      end
    end

    // second edge inside the dwell, back to the old mode
    flip_each_clock(2);
    expect_turn("return inside dwell", TRANSMIT, 2, TRANSMIT);
    expect_steady("return inside dwell", TRANSMIT, 6);

    // second edge inside the dwell on and near the clock edge of the break
    foreach (offsets[index]) begin
      after_edge(1);
      tx_en = !tx_en;
      @(posedge clk);
      flip_near_edge(offsets[index]);
      expect_final($sformatf("second edge %.3f ns from the break edge", offsets[index]));
    end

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

    // reset while the gates still move, 3 ns after a make and after a break
    after_edge(1);
    tx_en = 1'b1;
    repeat (3 + DWELL) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    expect_mode("reset after a make", 0, ISOLATE);
    #20 rst_n = 1'b1;
    expect_release("release after a make", TRANSMIT);
    after_edge(1);
    tx_en = 1'b0;
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    expect_mode("reset after a break", 0, ISOLATE);
    #20 rst_n = 1'b1;
    expect_release("release after a break", RECEIVE);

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

    // clock held low from a make, with a mode edge while stopped
    after_edge(1);
    tx_en = 1'b1;
    repeat (3 + DWELL) @(posedge clk);
    @(negedge clk);
    clock_running = 1'b0;
    expect_stopped("clock held low", TRANSMIT, STOPPED / 2);
    tx_en = 1'b0;
    expect_stopped("clock held low", TRANSMIT, STOPPED / 2);
    #7 clock_running = 1'b1;
    expect_turn("clock restarted low", TRANSMIT, 3, RECEIVE);

    // clock held high inside the dwell
    after_edge(1);
    tx_en = 1'b1;
    repeat (3) @(posedge clk);
    clock_running = 1'b0;
    expect_stopped("clock held high", ISOLATE, STOPPED);
    #7 clock_running = 1'b1;
    expect_turn("clock restarted high", ISOLATE, 0, TRANSMIT);

    // reset and its release while the clock is stopped
    @(negedge clk);
    clock_running = 1'b0;
    #100 tx_en = 1'b0;
    #100 rst_n = 1'b0;
    #1;
    expect_mode("reset with the clock stopped", 0, ISOLATE);
    #100 rst_n = 1'b1;
    expect_stopped("clock stopped after reset", ISOLATE, STOPPED);
    #7 clock_running = 1'b1;
    expect_release("clock restarted after reset", RECEIVE);

    random_run();
    expect_final("end");

    if (checks < RANDOM_CYCLES + 1000 || gain_checks[ISOLATE] == 0 || gain_checks[TRANSMIT] == 0 || gain_checks[RECEIVE] == 0)
      $fatal(1, "seq_bench: too few checks (%0d modes, %0d isolate, %0d transmit, %0d receive gains)", checks,
             gain_checks[ISOLATE], gain_checks[TRANSMIT], gain_checks[RECEIVE]);
    $display("seq_bench: %0d checks of the mode, %0d of the gain (isolate %0d, transmit %0d, receive %0d), %0d arm samples, %0d tx_en edges on a clock edge",
             checks, gain_checks[ISOLATE] + gain_checks[TRANSMIT] + gain_checks[RECEIVE], gain_checks[ISOLATE],
             gain_checks[TRANSMIT], gain_checks[RECEIVE], arm_samples, shared_steps);
    $display("seq_bench: settled gains transmit %.4f dB, receive %.4f dB, settling time %.1f ns", transmit_gain_db,
             receive_gain_db, settle_time);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
