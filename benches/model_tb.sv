`timescale 1ns / 1ps

// the switch model in transmit and receive, and its transmit power sweep
module model_tb;

  real vdd = 1.8;
  real tx = 0.0, ant = 0.0;
  real ant_out, rx;
  logic on_txser = 1'b0, on_txsh = 1'b1, on_rxser = 1'b0, on_rxsh = 1'b1;
  real small_dbm = -10.0, sweep_from_dbm = -10.0, sweep_to_dbm = 40.0, sweep_step_db = 0.1;
  string curve_path = "";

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

  // available power in dBm to wave amplitude on 50 ohm
  function automatic real amplitude(input real dbm);
    return $sqrt(100.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  task automatic check_fixed_point(string label);
    if (!core.converged)
      $fatal(1, "model_tb: %s has no fixed point", label);
  endtask

  task automatic settle_mode(input logic transmit);
    on_txser = transmit;
    on_txsh = !transmit;
    on_rxser = !transmit;
    on_rxsh = transmit;
    #1000;
  endtask

  real small_gain, gain, gain_12dbm, gain_20dbm, previous_gain, previous_dbm, p1db, dbm;
  int curve;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("curve=%s", curve_path));

    // transmit
    settle_mode(1'b1);
    tx = amplitude(small_dbm);
    #1;
    check_fixed_point("transmit");
    $display("model_tx_il_db = %.6f", -db(ant_out / tx));
    tx = 0.0;
    ant = amplitude(small_dbm);
    #1;
    check_fixed_point("transmit isolation");
    $display("model_iso_ant_rx_db = %.6f", -db(rx / ant));
    ant = 0.0;

    // receive
    settle_mode(1'b0);
    ant = amplitude(small_dbm);
    #1;
    check_fixed_point("receive");
    $display("model_rx_il_db = %.6f", -db(rx / ant));
    ant = 0.0;

    // transmit power sweep, input P1dB against the small-signal gain
    settle_mode(1'b1);
    if (curve_path != "") begin
      curve = $fopen(curve_path, "w");
      if (curve == 0)
        $fatal(1, "model_tb: cannot write %s", curve_path);
      $fdisplay(curve, "# available input dBm, gain dB");
    end
    tx = amplitude(small_dbm);
    #1;
    small_gain = db(ant_out / tx);
    p1db = 0.0;
    previous_gain = small_gain;
    previous_dbm = sweep_from_dbm;
    for (int point = 0; sweep_from_dbm + point * sweep_step_db <= sweep_to_dbm + 1e-9; point++) begin
      dbm = sweep_from_dbm + point * sweep_step_db;
      tx = amplitude(dbm);
      #1;
      check_fixed_point($sformatf("sweep at %.2f dBm", dbm));
      gain = db(ant_out / tx);
      if (curve_path != "")
        $fdisplay(curve, "%.3f %.6f", dbm, gain);
      if ($abs(dbm - 12.0) < sweep_step_db / 2.0)
        gain_12dbm = gain;
      if ($abs(dbm - 20.0) < sweep_step_db / 2.0)
        gain_20dbm = gain;
      if (p1db == 0.0 && gain <= small_gain - 1.0)
        p1db = previous_dbm + (small_gain - 1.0 - previous_gain) / (gain - previous_gain) * (dbm - previous_dbm);
      previous_gain = gain;
      previous_dbm = dbm;
    end
    if (curve_path != "")
      $fclose(curve);
    $display("model_compression_12dbm_db = %.6f", small_gain - gain_12dbm);
    $display("model_compression_20dbm_db = %.6f", small_gain - gain_20dbm);
    if (p1db == 0.0)
      $fatal(1, "model_tb: gain within 1 dB of small signal up to %.1f dBm", sweep_to_dbm);
    $display("model_p1db_dbm = %.4f", p1db);
    $finish;
  end

endmodule
