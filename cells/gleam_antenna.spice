* gleam_antenna: switch core, four arm drivers and the synthesised sequencer
* the sequencer subcircuit comes from build/seq/seq.spice (make seq)

.subckt gleam_antenna ant tx rx tx_en clk rst_n vdd vss

xseq clk rst_n tx_en on_txser on_txsh on_rxser on_rxsh vdd vss seq

xdtxser on_txser ctl_txser vdd vss ctrl_driver
xdtxsh on_txsh ctl_txsh vdd vss ctrl_driver
xdrxser on_rxser ctl_rxser vdd vss ctrl_driver
xdrxsh on_rxsh ctl_rxsh vdd vss ctrl_driver

xstraps tx ant rx vss tx_core ant_core rx_core vss_core core_straps
xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core

.ends gleam_antenna
