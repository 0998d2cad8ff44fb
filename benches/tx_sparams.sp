gleam_antenna tx_sparams: three-port s-parameters in transmit, 2.0 to 3.0 GHz
* core and drivers, the sequencer outputs held by sources through 1k;
* ports 1 ant, 2 tx, 3 rx, each 50 ohm

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice

* solver: KLU; at ff the default sparse solver gave answers that moved with gmin
* (isolation 0.9 dB apart at ff_hot), KLU's did not (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}

* transmit state on the driver inputs
vtxser on_txser_src 0 {vdd}
vtxsh on_txsh_src 0 0
vrxser on_rxser_src 0 0
vrxsh on_rxsh_src 0 {vdd}
rtxser on_txser_src on_txser 1k
rtxsh on_txsh_src on_txsh 1k
rrxser on_rxser_src on_rxser 1k
rrxsh on_rxsh_src on_rxsh 1k

xdtxser on_txser ctl_txser vdd 0 ctrl_driver
xdtxsh on_txsh ctl_txsh vdd 0 ctrl_driver
xdrxser on_rxser ctl_rxser vdd 0 ctrl_driver
xdrxsh on_rxsh ctl_rxsh vdd 0 ctrl_driver

xstraps tx ant rx 0 tx_core ant_core rx_core vss_core core_straps
xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core

* ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
* 10 MHz steps keep the points of a sweep of 2.40 to 2.50 GHz alone, which the rows read
sp lin 101 2.0e9 3.0e9
set ts_file = tx.s3p
source $ROOT/benches/touchstone.ctl
.endc
.end
