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
// nodes tx, ant and rx each have an admittance to ground g + jwc: the off shunt arm there and the
// series arms' share. A series arm is its off capacitance in parallel with its channel, a / ron,
// and a shunt arm adds its channel a / ron at its node. The conduction a of an arm follows its
// gate voltage through a table, and the gate follows the driver with the gate time constant.
// An off arm clips once the swing across it passes its hold swing 2 vth / share, with the
// describing function of a dead zone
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
  localparam int HALVINGS = 48;
  localparam real STEP_NS = 0.25;

  // arm indices
  localparam int TXSER = 0, TXSH = 1, RXSER = 2, RXSH = 3;

  // typical corner (tt, 1.8 V, 27 C), fitted on the extracted core by measure.model in the
  // signoff sim of the model bench of 2026-12-23 12:01 UTC
  real freq = 2.45e9;
  real z0 = 50.0;
  real vdd_fit = 1.8;
  real r_tx = 0.046, r_ant = 0.361, r_rx = 0.045, r_vss = 0.359;
  real g_tx = 0.0001641, c_tx = 1.337e-13;
  real g_ant = 0.0002201, c_ant = 8.122e-14;
  real g_rx = 0.0002067, c_rx = 1.923e-13;
  real ron [0:3] = '{3.791, 7.583, 5.688, 3.791};
  real coff [0:3] = '{1.26e-13, 0, 8.757e-14, 0};
  real vth [0:3] = '{0.7197, 0.7197, 0.7198, 0.7197};
  real share [0:3] = '{1, 0.3426, 0.3429, 1};
  real tau_ns [0:3] = '{8.229, 8.545, 8.795, 8.238};

  // conduction of each arm at gate levels k/18 of vdd_fit, 0 off and 1 on
  real conduction [0:4*TABLE-1] = '{
    0, 0, 1.801e-07, 2.885e-06, 3.606e-05, 0.0004211, 0.004189, 0.02872, 0.1072, 0.2285, 0.3552, 0.4729, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 0, 0, 0, 0.0003779, 0.004151, 0.02869, 0.1072, 0.2285, 0.3552, 0.4728, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 3.133e-06, 3.133e-06, 4.287e-05, 0.0004075, 0.004138, 0.02861, 0.1071, 0.2284, 0.3551, 0.4728, 0.5795, 0.6754, 0.7607, 0.8354, 0.8998, 0.9545, 1,
    0, 0, 0, 0, 1.361e-05, 0.0003936, 0.004164, 0.02871, 0.1072, 0.2285, 0.3552, 0.4729, 0.5796, 0.6755, 0.7607, 0.8354, 0.8998, 0.9545, 1
  };

  // state
  real gate [0:3];
  real a [0:3];
  real clip [0:3];
  real omega;
  bit converged = 1'b1;

  // node voltages of the last solution, volts peak
  real v_tx_re, v_tx_im, v_ant_re, v_ant_im, v_rx_re, v_rx_im;

  task automatic c_mul(input real ar, ai, br, bi, output real r, i);
    r = ar * br - ai * bi;
    i = ar * bi + ai * br;
  endtask

  task automatic c_div(input real ar, ai, br, bi, output real r, i);
    real d;
    d = br * br + bi * bi;
    r = (ar * br + ai * bi) / d;
    i = (ai * br - ar * bi) / d;
  endtask

  // series y with y_far to ground behind it, seen from the near node
  task automatic c_behind(input real sr, si, fr, fi, output real r, i);
    real pr, pi;
    c_mul(sr, si, fr, fi, pr, pi);
    c_div(pr, pi, sr + fr, si + fi, r, i);
  endtask

  function automatic real magnitude(input real re, im);
    return $sqrt(re * re + im * im);
  endfunction

  // dead zone of half width hold and slope g: conductance at the fundamental
  function automatic real dead_zone(input real amplitude, hold, g);
    real ratio;
    if (amplitude <= hold)
      return 0.0;
    ratio = hold / amplitude;
    return g * (1.0 - 2.0 / PI * ($asin(ratio) + ratio * $sqrt(1.0 - ratio * ratio)));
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

  // admittances at the present conduction and clipping
  task automatic arm_admittances(output real txser_re, txser_im, rxser_re, rxser_im,
                                 output real tx_re, tx_im, ant_re, ant_im, rx_re, rx_im);
    real shunt_tx, shunt_rx;
    txser_re = a[TXSER] / ron[TXSER] + clip[TXSER];
    txser_im = omega * coff[TXSER];
    rxser_re = a[RXSER] / ron[RXSER] + clip[RXSER];
    rxser_im = omega * coff[RXSER];

    // the shunt channels return through the vss strap
    shunt_tx = a[TXSH] > 0.0 ? 1.0 / (ron[TXSH] / a[TXSH] + r_vss) : 0.0;
    shunt_rx = a[RXSH] > 0.0 ? 1.0 / (ron[RXSH] / a[RXSH] + r_vss) : 0.0;
    tx_re = g_tx + shunt_tx + clip[TXSH];
    tx_im = omega * c_tx;
    ant_re = g_ant;
    ant_im = omega * c_ant;
    rx_re = g_rx + shunt_rx + clip[RXSH];
    rx_im = omega * c_rx;
  endtask

  // node voltages for waves a_tx and a_ant arriving together in phase, the ports terminated
  task automatic solve_nodes(input real a_tx, a_ant);
    real ys_tx_re, ys_tx_im, ys_rx_re, ys_rx_im;
    real yt_re, yt_im, ya_re, ya_im, yr_re, yr_im;
    real g_port_tx, g_port_ant, g_port_rx;
    real rx_side_re, rx_side_im, tx_side_re, tx_side_im;
    real total_re, total_im, i_re, i_im;
    real ant_self_re, ant_self_im, tx_self_re, tx_self_im;
    real k_re, k_im, d_re, d_im;

    arm_admittances(ys_tx_re, ys_tx_im, ys_rx_re, ys_rx_im, yt_re, yt_im, ya_re, ya_im, yr_re, yr_im);
    g_port_tx = 1.0 / (z0 + r_tx);
    g_port_ant = 1.0 / (z0 + r_ant);
    g_port_rx = 1.0 / (z0 + r_rx);

    // rx hangs behind rx_series, so only tx and ant remain
    c_behind(ys_rx_re, ys_rx_im, yr_re + g_port_rx, yr_im, rx_side_re, rx_side_im);
    ant_self_re = ya_re + g_port_ant + rx_side_re + ys_tx_re;
    ant_self_im = ya_im + rx_side_im + ys_tx_im;
    tx_self_re = yt_re + g_port_tx + ys_tx_re;
    tx_self_im = yt_im + ys_tx_im;

    // two nodes joined by tx_series: [tx_self -ys; -ys ant_self] v = 2 a g_port
    c_mul(tx_self_re, tx_self_im, ant_self_re, ant_self_im, d_re, d_im);
    c_mul(ys_tx_re, ys_tx_im, ys_tx_re, ys_tx_im, k_re, k_im);
    d_re = d_re - k_re;
    d_im = d_im - k_im;

    // tx = (ant_self i_tx + ys i_ant) / d, ant = (ys i_tx + tx_self i_ant) / d
    i_re = 2.0 * a_tx * g_port_tx;
    total_re = ant_self_re * i_re + ys_tx_re * 2.0 * a_ant * g_port_ant;
    total_im = ant_self_im * i_re + ys_tx_im * 2.0 * a_ant * g_port_ant;
    c_div(total_re, total_im, d_re, d_im, v_tx_re, v_tx_im);
    total_re = ys_tx_re * i_re + tx_self_re * 2.0 * a_ant * g_port_ant;
    total_im = ys_tx_im * i_re + tx_self_im * 2.0 * a_ant * g_port_ant;
    c_div(total_re, total_im, d_re, d_im, v_ant_re, v_ant_im);

    // rx divides from ant
    c_mul(v_ant_re, v_ant_im, ys_rx_re, ys_rx_im, total_re, total_im);
    c_div(total_re, total_im, ys_rx_re + yr_re + g_port_rx, ys_rx_im + yr_im, v_rx_re, v_rx_im);
  endtask

  // swing across each arm
  function automatic real swing(input int arm);
    case (arm)
      TXSER: return magnitude(v_tx_re - v_ant_re, v_tx_im - v_ant_im);
      TXSH: return magnitude(v_tx_re, v_tx_im);
      RXSER: return magnitude(v_ant_re - v_rx_re, v_ant_im - v_rx_im);
      default: return magnitude(v_rx_re, v_rx_im);
    endcase
  endfunction

  function automatic real clip_target(input int arm);
    return (1.0 - a[arm]) * dead_zone(swing(arm), 2.0 * vth[arm] / share[arm], 1.0 / ron[arm]);
  endfunction

  // off arms clip with the swing. Each arm's clip conductance is found by bisection with the
  // others held, since more clip means less swing, and the arms are swept until none moves
  task automatic settle(input real a_tx, a_ant);
    real low, high, change, held;
    bit done;
    for (int arm = 0; arm < 4; arm++)
      clip[arm] = 0.0;
    solve_nodes(a_tx, a_ant);
    done = 1'b0;
    for (int pass = 0; pass < PASSES && !done; pass++) begin
      change = 0.0;
      for (int arm = 0; arm < 4; arm++) begin
        held = clip[arm];
        clip[arm] = 0.0;
        solve_nodes(a_tx, a_ant);
        if (clip_target(arm) > 0.0) begin
          low = 0.0;
          high = 1.0 / ron[arm];
          for (int halving = 0; halving < HALVINGS; halving++) begin
            clip[arm] = 0.5 * (low + high);
            solve_nodes(a_tx, a_ant);
            if (clip_target(arm) > clip[arm])
              low = clip[arm];
            else
              high = clip[arm];
          end
          clip[arm] = 0.5 * (low + high);
          solve_nodes(a_tx, a_ant);
        end
        change += $abs(clip[arm] - held) * ron[arm];
      end
      done = change < 1e-9;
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
      through = magnitude(v_ant_re, v_ant_im) * z0 / (z0 + r_ant);
      leak = magnitude(v_rx_re, v_rx_im) * z0 / (z0 + r_rx);
    end
    if (ant != 0.0) begin
      settle(0.0, ant);
      leak += magnitude(v_rx_re, v_rx_im) * z0 / (z0 + r_rx);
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
      take($sformatf("vth_%0d", arm), vth[arm]);
      take($sformatf("share_%0d", arm), share[arm]);
      take($sformatf("tau_ns_%0d", arm), tau_ns[arm]);
    end
    for (int index = 0; index < 4 * TABLE; index++)
      take($sformatf("conduction_%0d", index), conduction[index]);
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
