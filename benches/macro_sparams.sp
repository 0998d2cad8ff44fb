gleam_antenna macro_sparams: the hard macro alone in transmit, 2.40 to 2.50 GHz
* enables held by sources through 1k, as the sequencer's outputs in tx_sparams;
* ports 1 ant, 2 tx, 3 rx, each 50 ohm

.include $ROOT/cells/switch_macro.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/cells/macro_straps.spice

* solver: KLU, as in tx_sparams (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}

* transmit state on the enables
vtxser on_txser_src 0 {vdd}
vtxsh on_txsh_src 0 0
vrxser on_rxser_src 0 0
vrxsh on_rxsh_src 0 {vdd}
rtxser on_txser_src on_txser 1k
rtxsh on_txsh_src on_txsh 1k
rrxser on_rxser_src on_rxser 1k
rrxsh on_rxsh_src on_rxsh 1k

xstraps tx ant rx 0 tx_pin ant_pin rx_pin vss_pin core_straps
xpins tx_pin ant_pin rx_pin vss_pin tx_macro ant_macro rx_macro vss_macro macro_straps
xmacro ant_macro tx_macro rx_macro on_txser on_txsh on_rxser on_rxsh vdd vss_macro switch_macro

* ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 11 2.40e9 2.50e9
set ts_file = tx.s3p
source $ROOT/benches/touchstone.ctl
.endc
.end
