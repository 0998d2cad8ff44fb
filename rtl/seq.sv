module seq #(
  parameter int DWELL = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic tx_en,
  output logic tx_series_on,
  output logic tx_shunt_on,
  output logic rx_series_on,
  output logic rx_shunt_on
);

  // a zero dwell would wrap the counter to its top value
  if (DWELL < 1)
    $error("seq: DWELL must be at least one clock");

  localparam int COUNT_BITS = $clog2(DWELL + 2);

  // the reset load also covers the two clocks the synchroniser needs for a real sample
  localparam logic [COUNT_BITS-1:0] RESET_COUNT = COUNT_BITS'(DWELL + 1);
  localparam logic [COUNT_BITS-1:0] DWELL_COUNT = COUNT_BITS'(DWELL - 1);

  logic sync_first, sync_mode;

  // state bits are {tx, rx}, 2'b00 is isolate
  (* fsm_encoding = "none" *) logic [1:0] state;
  logic [COUNT_BITS-1:0] count;

  // tx_en synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= 1'b0;
      sync_mode <= 1'b0;
    end else begin
      sync_first <= tx_en;
      sync_mode <= sync_first;
    end

  // break, dwell, make
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 2'b00;
      count <= RESET_COUNT;
    end else if (state == 2'b00) begin
      // sync_mode || !sync_mode is true in hardware. An unknown sample fails it in simulation, so
      // the sequencer holds isolate until the synchroniser has a level, not an unknown state
      if (count != '0)
        count <= count - 1'b1;
      else if (sync_mode || !sync_mode)
        state <= {sync_mode, !sync_mode};
    end else if (state != {sync_mode, !sync_mode}) begin
      // 2'b11 is never reached, and it also breaks here
      state <= 2'b00;
      count <= DWELL_COUNT;
    end

  // arm enables
  assign tx_series_on = state[1] & !state[0];
  assign rx_series_on = state[0] & !state[1];
  assign tx_shunt_on = !tx_series_on;
  assign rx_shunt_on = !rx_series_on;

endmodule
