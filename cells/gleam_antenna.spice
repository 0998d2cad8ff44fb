* gleam_antenna: the hard macro (switch core and its four arm drivers) and the synthesised sequencer
* the sequencer subcircuit comes from build/seq/seq.spice (make seq)

.subckt gleam_antenna ant tx rx tx_en clk rst_n vdd vss

xseq clk rst_n tx_en on_txser on_txsh on_rxser on_rxsh vdd vss seq

xstraps tx ant rx vss tx_pin ant_pin rx_pin vss_pin core_straps
xpins tx_pin ant_pin rx_pin vss_pin tx_macro ant_macro rx_macro vss_macro macro_straps
xmacro ant_macro tx_macro rx_macro on_txser on_txsh on_rxser on_rxsh vdd vss_macro switch_macro

.ends gleam_antenna
