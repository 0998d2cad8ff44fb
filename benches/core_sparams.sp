gleam_antenna core_sparams: the drawn core alone in transmit, 2.40 to 2.50 GHz
* control pins held through 200 ohm, the output resistance of an arm driver;
* ports 1 ant, 2 tx, 3 rx, each 50 ohm

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice

* solver: KLU, as in tx_sparams (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}

* transmit state
vtxser ctl_txser_src 0 {vdd}
vtxsh ctl_txsh_src 0 0
vrxser ctl_rxser_src 0 0
vrxsh ctl_rxsh_src 0 {vdd}
rtxser ctl_txser_src ctl_txser 200
rtxsh ctl_txsh_src ctl_txsh 200
rrxser ctl_rxser_src ctl_rxser 200
rrxsh ctl_rxsh_src ctl_rxsh 200

xstraps tx ant rx 0 tx_core ant_core rx_core vss_core core_straps
xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core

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
