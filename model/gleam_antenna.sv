`timescale 1ns / 1ps

// RF ports are wave amplitudes in volts peak on 50 ohm (P = a*a / 100): tx and ant are the waves
// arriving from the power amplifier and the antenna, ant_out and rx the waves leaving the switch
module gleam_antenna (
  input  real  tx,
  input  real  ant,
  output real  ant_out,
  output real  rx,
  input  logic tx_en,
  input  logic clk,
  input  logic rst_n,
  input  real  vdd
);

  logic on_txser, on_txsh, on_rxser, on_rxsh;

  // a reset held low from time 0 by a declaration makes no falling edge, and the sequencer's
  // flops would wait for a clock. The copy starts unknown and takes the level at time 0, so the
  // asynchronous reset acts at once, as in hardware
  logic reset_n;

  always_comb
    reset_n = rst_n;

  seq sequencer (
    .clk(clk),
    .rst_n(reset_n),
    .tx_en(tx_en),
    .tx_series_on(on_txser),
    .tx_shunt_on(on_txsh),
    .rx_series_on(on_rxser),
    .rx_shunt_on(on_rxsh)
  );

  gleam_antenna_core core (
    .tx(tx),
    .ant(ant),
    .ant_out(ant_out),
    .rx(rx),
    .on_txser(on_txser),
    .on_txsh(on_txsh),
    .on_rxser(on_rxser),
    .on_rxsh(on_rxsh),
    .vdd(vdd)
  );

endmodule

// the four arms, their drivers and the strap resistance, at one frequency
//
// nodes tx, ant and rx each have an admittance g + jwc to the core's vss, which returns to ground
// through the vss strap together with the shunt channels. A series arm is its off capacitance in
// parallel with its channel, and a shunt arm is its channel alone. The conduction a of an arm
// follows its gate voltage through a table, and the gate follows the driver with the gate time
// constant.
//
// Under a large swing each channel is taken at the fundamental from the charge-sheet integral of
// its table. The gate and the body of a device sit at the mean of its drain and source, so a point
// of the channel at v from that mean conducts as the table at gate - n v, where n is the body
// factor. A device that takes share of the arm's swing x carries (A(gate + n x/2) - A(gate - n x/2))
// / (n share ron), with A the table integrated over gate voltage, and the arm's conductance is the
// fundamental of that current. At small swings it is a / ron.
//
// parameters default to the typical corner; +gleam_params=FILE loads another corner's fit,
// written by measure.model
module gleam_antenna_core (
  input  real  tx,
  input  real  ant,
  output real  ant_out,
  output real  rx,
  input  logic on_txser,
  input  logic on_txsh,
  input  logic on_rxser,
  input  logic on_rxsh,
  input  real  vdd
);

  localparam real PI = 3.14159265358979;
  localparam int TABLE = 19;
  localparam int PASSES = 40;
  localparam int STEPS = 60;
  localparam real TOLERANCE = 1e-6;
  localparam real LINEAR = 2e-3;
  localparam int PLAIN = 6;
  localparam int POINTS = 16;
  localparam real STEP_NS = 0.25;
  localparam int DRAIN = 13;
  localparam real DRAIN_STEP = 0.05;

  // arm indices, and the nodes of the network
  localparam int TXSER = 0, TXSH = 1, RXSER = 2, RXSH = 3;
  localparam int TX = 0, ANT = 1, RX = 2, VSS = 3, NODES = 4;

  // typical corner (tt, 1.8 V, 27 C), fitted on the extracted core by measure.model in the
  // signoff sim of the model bench of 2026-12-23 12:01 UTC, with the body factors and the chord
  // conductances from its run of 23:32 UTC
  real freq = 2.45e9;
  real z0 = 50.0;
  real vdd_fit = 1.8;
  real r_tx = 0.046, r_ant = 0.361, r_rx = 0.045, r_vss = 0.359;
  real g_tx = 0.0001641, c_tx = 1.337e-13;
  real g_ant = 0.0002201, c_ant = 8.122e-14;
  real g_rx = 0.0002067, c_rx = 1.923e-13;
  real ron [0:3] = '{3.791, 7.583, 5.688, 3.791};
  real coff [0:3] = '{1.26e-13, 0, 8.757e-14, 0};
  real share [0:3] = '{1, 0.3426, 0.3429, 1};
  real body_n [0:3] = '{1.239, 1.239, 1.239, 1.239};
  real tau_ns [0:3] = '{8.229, 8.545, 8.795, 8.238};

  // conduction of each arm at gate levels k/18 of vdd_fit, 0 off and 1 on
  real conduction [0:4*TABLE-1] = '{
    0, 0, 1.801e-07, 2.885e-06, 3.606e-05, 0.0004211, 0.004189, 0.02872, 0.1072, 0.2285, 0.3552, 0.4729, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 0, 0, 0, 0.0003779, 0.004151, 0.02869, 0.1072, 0.2285, 0.3552, 0.4728, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 3.133e-06, 3.133e-06, 4.287e-05, 0.0004075, 0.004138, 0.02861, 0.1071, 0.2284, 0.3551, 0.4728, 0.5795, 0.6754, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 0, 0, 1.361e-05, 0.0003936, 0.004164, 0.02871, 0.1072, 0.2285, 0.3552, 0.4729, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1
  };

  // chord conductance of each arm when on, against the level across it in DRAIN_STEP steps, 1 at none
  real drain [0:4*DRAIN-1] = '{
    1, 0.9914, 0.9657, 0.9407, 0.9163, 0.8921, 0.8678, 0.8428, 0.8159, 0.7863, 0.7544, 0.7218, 0.6902,
    1, 0.9961, 0.9845, 0.973, 0.9615, 0.95, 0.9386, 0.9273, 0.9159, 0.9046, 0.8933, 0.882, 0.8707,
    1, 0.9961, 0.9845, 0.973, 0.9615, 0.95, 0.9386, 0.9273, 0.9159, 0.9046, 0.8933, 0.882, 0.8707,
    1, 0.9914, 0.9657, 0.9407, 0.9163, 0.8921, 0.8678, 0.8428, 0.8159, 0.7863, 0.7544, 0.7218, 0.6902
  };

  // the tables integrated over gate voltage, volts
  real integral [0:4*TABLE-1];

  // sines of the quadrature points over a quarter cycle
  real sine [0:POINTS-1];

  // state
  real gate [0:3];
  real a [0:3];
  real channel [0:3];
  real omega;
  bit converged = 1'b1;

  // the network's nodal equations, and its node voltages of the last solution, volts peak
  real y_re [0:NODES*NODES-1], y_im [0:NODES*NODES-1];
  real i_re [0:NODES-1], i_im [0:NODES-1];
  real v_re [0:NODES-1], v_im [0:NODES-1];

  function automatic real magnitude(input real re, im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real lookup(input int arm, input real level);
    real position;
    int below;
    position = level * (TABLE - 1);
    if (position <= 0.0)
      return conduction[arm * TABLE];
    if (position >= TABLE - 1)
      return conduction[arm * TABLE + TABLE - 1];
    below = int'($floor(position));
    return conduction[arm * TABLE + below]
      + (position - below) * (conduction[arm * TABLE + below + 1] - conduction[arm * TABLE + below]);
  endfunction

  task automatic integrate_tables();
    real step;
    step = vdd_fit / (TABLE - 1);
    for (int arm = 0; arm < 4; arm++) begin
      integral[arm * TABLE] = 0.0;
      for (int level = 1; level < TABLE; level++)
        integral[arm * TABLE + level] = integral[arm * TABLE + level - 1]
          + 0.5 * step * (conduction[arm * TABLE + level - 1] + conduction[arm * TABLE + level]);
    end
  endtask

  // A: the table integrated from 0 to a gate voltage, held at its last level above the table
  function automatic real table_integral(input int arm, input real volts);
    real step, position, fraction, low, high;
    int below;
    if (volts <= 0.0)
      return 0.0;
    step = vdd_fit / (TABLE - 1);
    position = volts / step;
    if (position >= TABLE - 1)
      return integral[arm * TABLE + TABLE - 1] + (volts - vdd_fit) * conduction[arm * TABLE + TABLE - 1];
    below = int'($floor(position));
    fraction = position - below;
    low = conduction[arm * TABLE + below];
    high = conduction[arm * TABLE + below + 1];
    return integral[arm * TABLE + below] + step * fraction * (low + 0.5 * fraction * (high - low));
  endfunction

  // chord conductance of an on arm at a level across it, held at its last value above the table
  function automatic real drain_ratio(input int arm, input real level);
    real position;
    int below;
    position = $abs(level) / DRAIN_STEP;
    if (position >= DRAIN - 1)
      return drain[arm * DRAIN + DRAIN - 1];
    // the chord is even in the level, so the first step is a parabola
    if (position < 1.0)
      return 1.0 + position * position * (drain[arm * DRAIN + 1] - 1.0);
    below = int'($floor(position));
    return drain[arm * DRAIN + below]
      + (position - below) * (drain[arm * DRAIN + below + 1] - drain[arm * DRAIN + below]);
  endfunction

  // the arm's channel conductance at the fundamental of a swing of this amplitude across it,
  // by the midpoint rule over a quarter cycle, where the current is odd and symmetric. An arm
  // driven on follows its chord conductance; one driven off, its table's charge-sheet integral
  function automatic real fundamental(input int arm, input real amplitude);
    real lift, sum;
    if (gate[arm] >= 0.5 * vdd_fit) begin
      sum = 0.0;
      for (int point = 0; point < POINTS; point++)
        sum += drain_ratio(arm, amplitude * sine[point]) * sine[point] * sine[point];
      return a[arm] / ron[arm] * 2.0 * sum / POINTS;
    end
    lift = 0.5 * body_n[arm] * share[arm] * amplitude;
    if (lift < 1e-6 || table_integral(arm, gate[arm] + lift) - table_integral(arm, gate[arm] - lift) < 1e-15)
      return a[arm] / ron[arm];
    sum = 0.0;
    for (int point = 0; point < POINTS; point++)
      sum += (table_integral(arm, gate[arm] + lift * sine[point])
              - table_integral(arm, gate[arm] - lift * sine[point])) * sine[point];
    return sum / POINTS / (lift * ron[arm]);
  endfunction

  task automatic stamp(input int from, input int to, input real re, input real im);
    y_re[from * NODES + from] += re;
    y_im[from * NODES + from] += im;
    if (to >= 0) begin
      y_re[to * NODES + to] += re;
      y_im[to * NODES + to] += im;
      y_re[from * NODES + to] -= re;
      y_im[from * NODES + to] -= im;
      y_re[to * NODES + from] -= re;
      y_im[to * NODES + from] -= im;
    end
  endtask

  // node voltages for waves a_tx and a_ant arriving together in phase, the ports terminated
  task automatic solve_nodes(input real a_tx, a_ant);
    real f_re, f_im, t_re, t_im, e_re, e_im, p_re, p_im, d;
    for (int index = 0; index < NODES * NODES; index++) begin
      y_re[index] = 0.0;
      y_im[index] = 0.0;
    end
    for (int node = 0; node < NODES; node++) begin
      i_re[node] = 0.0;
      i_im[node] = 0.0;
    end

    // ports through their straps, the vss strap to ground
    stamp(TX, -1, 1.0 / (z0 + r_tx), 0.0);
    stamp(ANT, -1, 1.0 / (z0 + r_ant), 0.0);
    stamp(RX, -1, 1.0 / (z0 + r_rx), 0.0);
    stamp(VSS, -1, r_vss > 0.0 ? 1.0 / r_vss : 1e9, 0.0);
    i_re[TX] = 2.0 * a_tx / (z0 + r_tx);
    i_re[ANT] = 2.0 * a_ant / (z0 + r_ant);

    // nodes to vss, and the arms
    stamp(TX, VSS, g_tx, omega * c_tx);
    stamp(ANT, VSS, g_ant, omega * c_ant);
    stamp(RX, VSS, g_rx, omega * c_rx);
    stamp(TX, ANT, channel[TXSER], omega * coff[TXSER]);
    stamp(ANT, RX, channel[RXSER], omega * coff[RXSER]);
    stamp(TX, VSS, channel[TXSH], 0.0);
    stamp(RX, VSS, channel[RXSH], 0.0);

    // gaussian elimination; every pivot is a node's whole admittance, so none is small. The
    // complex products are written out, which runs several times faster in Icarus than task calls
    for (int pivot = 0; pivot < NODES; pivot++) begin
      p_re = y_re[pivot * NODES + pivot];
      p_im = y_im[pivot * NODES + pivot];
      d = p_re * p_re + p_im * p_im;
      for (int row = pivot + 1; row < NODES; row++) begin
        e_re = y_re[row * NODES + pivot];
        e_im = y_im[row * NODES + pivot];
        f_re = (e_re * p_re + e_im * p_im) / d;
        f_im = (e_im * p_re - e_re * p_im) / d;
        for (int column = pivot; column < NODES; column++) begin
          e_re = y_re[pivot * NODES + column];
          e_im = y_im[pivot * NODES + column];
          y_re[row * NODES + column] -= f_re * e_re - f_im * e_im;
          y_im[row * NODES + column] -= f_re * e_im + f_im * e_re;
        end
        i_re[row] -= f_re * i_re[pivot] - f_im * i_im[pivot];
        i_im[row] -= f_re * i_im[pivot] + f_im * i_re[pivot];
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      t_re = i_re[row];
      t_im = i_im[row];
      for (int column = row + 1; column < NODES; column++) begin
        e_re = y_re[row * NODES + column];
        e_im = y_im[row * NODES + column];
        t_re -= e_re * v_re[column] - e_im * v_im[column];
        t_im -= e_re * v_im[column] + e_im * v_re[column];
      end
      p_re = y_re[row * NODES + row];
      p_im = y_im[row * NODES + row];
      d = p_re * p_re + p_im * p_im;
      v_re[row] = (t_re * p_re + t_im * p_im) / d;
      v_im[row] = (t_im * p_re - t_re * p_im) / d;
    end
  endtask

  // swing across each arm
  function automatic real swing(input int arm);
    case (arm)
      TXSER: return magnitude(v_re[TX] - v_re[ANT], v_im[TX] - v_im[ANT]);
      TXSH: return magnitude(v_re[TX] - v_re[VSS], v_im[TX] - v_im[VSS]);
      RXSER: return magnitude(v_re[ANT] - v_re[RX], v_im[ANT] - v_im[RX]);
      default: return magnitude(v_re[RX] - v_re[VSS], v_im[RX] - v_im[VSS]);
    endcase
  endfunction

  // the excess of an arm's fundamental over a trial conductance, the others held
  task automatic excess(input int arm, input real trial, a_tx, a_ant, output real result);
    channel[arm] = trial;
    solve_nodes(a_tx, a_ant);
    result = fundamental(arm, swing(arm)) - trial;
  endtask

  // each arm's conductance is found by regula falsi (the Illinois rule) with the others held,
  // since more conductance means less swing, and the arms are swept until none moves
  task automatic settle(input real a_tx, a_ant);
    real low, high, low_excess, high_excess, trial, trial_excess, last, change, held;
    int side;
    bit done;
    for (int arm = 0; arm < 4; arm++)
      channel[arm] = a[arm] / ron[arm];
    solve_nodes(a_tx, a_ant);

    // a small signal leaves every arm within 0.2% of its small-signal conductance (an on arm's
    // chord at a few tens of mV), below 1e-3 dB of loss, which spares the iteration on every
    // step of a gate
    done = 1'b1;
    for (int arm = 0; arm < 4; arm++)
      done &= $abs(fundamental(arm, swing(arm)) - channel[arm]) * ron[arm] < LINEAR;
    for (int pass = 0; pass < PASSES && !done; pass++) begin
      change = 0.0;
      for (int arm = 0; arm < 4; arm++) begin
        held = channel[arm];

        // plain steps first, which settle an arm that barely moves its own swing; they can
        // swing about an arm that conducts hard, which is left to the bracket below
        trial = held;
        excess(arm, trial, a_tx, a_ant, trial_excess);
        for (int step = 0; step < PLAIN && $abs(trial_excess) * ron[arm] >= TOLERANCE; step++) begin
          last = trial_excess;
          trial += trial_excess;
          excess(arm, trial, a_tx, a_ant, trial_excess);
          if ($abs(trial_excess) > 0.25 * $abs(last))
            break;
        end

        low = 0.0;
        high = 2.0 / ron[arm];
        if ($abs(trial_excess) * ron[arm] >= TOLERANCE) begin
          excess(arm, low, a_tx, a_ant, low_excess);
          excess(arm, high, a_tx, a_ant, high_excess);
        end
        side = 0;
        for (int step = 0; step < STEPS && $abs(trial_excess) * ron[arm] >= TOLERANCE; step++) begin
          trial = (low * high_excess - high * low_excess) / (high_excess - low_excess);
          excess(arm, trial, a_tx, a_ant, trial_excess);
          if (trial_excess > 0.0) begin
            low = trial;
            low_excess = trial_excess;
            if (side == 1)
              high_excess *= 0.5;
            side = 1;
          end else begin
            high = trial;
            high_excess = trial_excess;
            if (side == -1)
              low_excess *= 0.5;
            side = -1;
          end
        end
        channel[arm] = trial;
        solve_nodes(a_tx, a_ant);
        change += $abs(channel[arm] - held) * ron[arm];
      end
      done = change < TOLERANCE;
    end
    if (!done) begin
      converged = 1'b0;
      $display("gleam_antenna_core: no fixed point at tx %g V, ant %g V", a_tx, a_ant);
    end
  endtask

  // outgoing waves: one drive at a time, so each path is solved alone and the two add in amplitude
  task automatic update();
    real through, leak;
    for (int arm = 0; arm < 4; arm++)
      a[arm] = lookup(arm, gate[arm] / vdd_fit);

    converged = 1'b1;
    through = 0.0;
    leak = 0.0;
    if (tx != 0.0) begin
      settle(tx, 0.0);
      through = magnitude(v_re[ANT], v_im[ANT]) * z0 / (z0 + r_ant);
      leak = magnitude(v_re[RX], v_im[RX]) * z0 / (z0 + r_rx);
    end
    if (ant != 0.0) begin
      settle(0.0, ant);
      leak += magnitude(v_re[RX], v_im[RX]) * z0 / (z0 + r_rx);
    end
    ant_out = through;
    rx = leak;
  endtask

  // parameter file: one "name value" pair a line, in any order, every expected name exactly once
  string params_path, line_name, missing;
  real line_value;
  bit line_taken;
  int slot;
  bit given [$];

  // one expected name, its slot found by its place in take_all
  task automatic take(input string name, inout real target);
    if (slot == given.size())
      given.push_back(1'b0);
    if (line_name == name) begin
      if (given[slot])
        $fatal(1, "gleam_antenna_core: %s given twice in %s", name, params_path);
      given[slot] = 1'b1;
      target = line_value;
      line_taken = 1'b1;
    end
    if (line_name == "" && !given[slot])
      missing = {missing, " ", name};
    slot++;
  endtask

  // every parameter of the file, one line each. The task is static because Icarus crashes when
  // an automatic loop index selects the array element of an inout argument
  task take_all();
    slot = 0;
    take("freq", freq);
    take("z0", z0);
    take("vdd_fit", vdd_fit);
    take("r_tx", r_tx);
    take("r_ant", r_ant);
    take("r_rx", r_rx);
    take("r_vss", r_vss);
    take("g_tx", g_tx);
    take("c_tx", c_tx);
    take("g_ant", g_ant);
    take("c_ant", c_ant);
    take("g_rx", g_rx);
    take("c_rx", c_rx);
    for (int arm = 0; arm < 4; arm++) begin
      take($sformatf("ron_%0d", arm), ron[arm]);
      take($sformatf("coff_%0d", arm), coff[arm]);
      take($sformatf("share_%0d", arm), share[arm]);
      take($sformatf("body_n_%0d", arm), body_n[arm]);
      take($sformatf("tau_ns_%0d", arm), tau_ns[arm]);
    end
    for (int index = 0; index < 4 * TABLE; index++)
      take($sformatf("conduction_%0d", index), conduction[index]);
    for (int index = 0; index < 4 * DRAIN; index++)
      take($sformatf("drain_%0d", index), drain[index]);
  endtask

  task automatic load(input string path);
    int file, lines;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "gleam_antenna_core: cannot open %s", path);
    params_path = path;
    lines = 0;
    while ($fscanf(file, "%s %f\n", line_name, line_value) == 2) begin
      lines++;
      line_taken = 1'b0;
      take_all();
      if (!line_taken)
        $fatal(1, "gleam_antenna_core: unknown parameter %s in %s", line_name, path);
    end
    if (!$feof(file))
      $fatal(1, "gleam_antenna_core: unreadable line after %0d parameters in %s", lines, path);
    $fclose(file);

    // an empty name matches none, so this pass lists the names never given
    line_name = "";
    missing = "";
    take_all();
    if (missing != "")
      $fatal(1, "gleam_antenna_core: %s lacks%s", path, missing);
  endtask

  string path;

  initial begin
    if ($value$plusargs("gleam_params=%s", path))
      load(path);
    omega = 2.0 * PI * freq;
    integrate_tables();
    for (int point = 0; point < POINTS; point++)
      sine[point] = $sin((point + 0.5) * PI / (2.0 * POINTS));
    for (int arm = 0; arm < 4; arm++)
      gate[arm] = 0.0;
    start_gates();
    if (unsolvable())
      mark_unknown();
    else
      update();
  end

  // gates follow their drivers; the network is solved again only when a gate or a drive moved
  real tx_solved = 0.0, ant_solved = 0.0;

  task automatic follow(input int arm, input logic on);
    real target;
    target = on === 1'b1 ? vdd : 0.0;
    gate[arm] += (target - gate[arm]) * (1.0 - $exp(-STEP_NS / tau_ns[arm]));
    if ($abs(target - gate[arm]) < 1e-9)
      gate[arm] = target;
  endtask

  // an enable that is x or z leaves the arms unknown, so the outputs are not a number until it resolves
  function automatic bit unknown_enable();
    return (^{on_txser, on_txsh, on_rxser, on_rxsh}) === 1'bx;
  endfunction

  task automatic mark_unknown();
    ant_out = $sqrt(-1.0);
    rx = $sqrt(-1.0);
    tx_solved = $sqrt(-1.0);
  endtask

  // supply range of the specification. An unconnected vdd reads 0 V, and NaN fails both bounds
  localparam real VDD_LOW = 1.62, VDD_HIGH = 1.98;

  function automatic bit supply_in_range();
    return vdd >= VDD_LOW && vdd <= VDD_HIGH;
  endfunction

  function automatic bit unsolvable();
    return unknown_enable() || !supply_in_range();
  endfunction

  // one message each time vdd leaves its range
  bit supplied = 1'b1;

  task automatic check_supply();
    if (supply_in_range())
      supplied = 1'b1;
    else if (supplied) begin
      supplied = 1'b0;
      $display("gleam_antenna_core: vdd %g V is outside 1.62 to 1.98 V at %0.3f ns, so ant_out and rx are not a number",
               vdd, $realtime);
    end
  endtask

  // the conduction tables are read at gate / vdd_fit, so the loss does not follow vdd
  bit fit_warned = 1'b0;

  task automatic check_fit();
    if (!fit_warned && supply_in_range() && $abs(vdd - vdd_fit) > 1e-3) begin
      fit_warned = 1'b1;
      $display("gleam_antenna_core: warning: vdd %g V differs from vdd_fit %g V, and the model's figures are fitted at vdd_fit",
               vdd, vdd_fit);
    end
  endtask

  // at time 0 the gates start where their drivers hold them, as from an operating point, so a
  // reset held from time 0 shows isolate with both shunts on at once
  task automatic start_gates();
    if (!unknown_enable() && vdd == vdd) begin
      gate[TXSER] = on_txser ? vdd : 0.0;
      gate[TXSH] = on_txsh ? vdd : 0.0;
      gate[RXSER] = on_rxser ? vdd : 0.0;
      gate[RXSH] = on_rxsh ? vdd : 0.0;
    end
  endtask

  // the outputs answer an enable or the supply at once, from the gates as they stand
  always @(on_txser, on_txsh, on_rxser, on_rxsh, vdd) begin
    check_supply();
    if ($realtime == 0.0)
      start_gates();
    if (unsolvable())
      mark_unknown();
    else if (tx_solved != tx_solved || $realtime == 0.0) begin
      tx_solved = tx;
      ant_solved = ant;
      update();
    end
  end

  // the gates follow any supply that is a number, in range or not. The fit is checked only
  // from the first step on, once the parameters are loaded
  always #(STEP_NS) begin
    real held [0:3];
    bit moved;
    check_supply();
    check_fit();
    if (unknown_enable() || vdd != vdd)
      mark_unknown();
    else begin
      for (int arm = 0; arm < 4; arm++)
        held[arm] = gate[arm];
      follow(TXSER, on_txser);
      follow(TXSH, on_txsh);
      follow(RXSER, on_rxser);
      follow(RXSH, on_rxsh);
      moved = tx != tx_solved || ant != ant_solved;
      for (int arm = 0; arm < 4; arm++)
        moved |= gate[arm] != held[arm];
      if (!supply_in_range())
        mark_unknown();
      else if (moved) begin
        tx_solved = tx;
        ant_solved = ant;
        update();
      end
    end
  end

endmodule
