module seq(rst_n, clk, tx_en, tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input tx_en;
  wire tx_en;
  output tx_series_on;
  wire tx_series_on;
  output tx_shunt_on;
  wire tx_shunt_on;
  output rx_series_on;
  wire rx_series_on;
  output rx_shunt_on;
  wire rx_shunt_on;
  wire [1:0] \dut.state ;
  wire \sync.first[0] ;
  wire tie_low;
  sky130_fd_sc_hd__dfrtp_1 \dut.sync_reg (
    .CLK(clk),
    .D(tx_en),
    .Q(\sync.first[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \dut.state_reg[1] (
    .CLK(clk),
    .D(\sync.first[0] ),
    .Q(\dut.state [1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \dut.state_reg[0] (
    .CLK(clk),
    .D(tie_low),
    .Q(\dut.state [0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .LO(tie_low)
  );
  sky130_fd_sc_hd__nor2b_1 tx_decode (
    .A(\dut.state [0]),
    .B_N(\dut.state [1]),
    .Y(tx_series_on)
  );
  sky130_fd_sc_hd__inv_1 tx_invert (
    .A(tx_series_on),
    .Y(tx_shunt_on)
  );
  sky130_fd_sc_hd__inv_1 rx_invert (
    .A(rx_series_on),
    .Y(rx_shunt_on)
  );
  assign rx_series_on = \dut.state [0];
endmodule
