// Deliberate test bug, planted to check that the register-value proof can fail.
// Each series enable is its own state bit with no check of the other bit, so
// reset and every reachable state are safe but the value 2'b11 turns both
// series arms on.
module seq(clk, rst_n, tx_en, tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on);
  input clk;
  input rst_n;
  input tx_en;
  output tx_series_on;
  output tx_shunt_on;
  output rx_series_on;
  output rx_shunt_on;
  wire receive_next;

  sky130_fd_sc_hd__inv_1 mode_invert (
    .A(tx_en),
    .Y(receive_next)
  );
  sky130_fd_sc_hd__dfrtp_1 transmit_bit (
    .CLK(clk),
    .D(tx_en),
    .Q(tx_series_on),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 receive_bit (
    .CLK(clk),
    .D(receive_next),
    .Q(rx_series_on),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 transmit_shunt (
    .A(tx_series_on),
    .Y(tx_shunt_on)
  );
  sky130_fd_sc_hd__inv_1 receive_shunt (
    .A(rx_series_on),
    .Y(rx_shunt_on)
  );
endmodule
