gleam_antenna compression: tx to ant at -10 and 12 dBm available, 2.45 GHz
* core and drivers in transmit, the sequencer outputs held by sources through
* 1k; tx fed from a 50 ohm source, ant and rx loaded with 50 ohm

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice

.param freq=2.45e9
.param vsmall={2*sqrt(2*50*1e-3*pwr(10,-1))}

* solver: the default sparse one, named here because KLU stops with "timestep too small"
* once a junction is driven hard into forward bias (a stack with a grounded body); with the
* 0.1 ps step below the two agree within 0.01 V on every body figure (doc/failures.md)
.option sparse

* supplies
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
vsrc src 0 dc 0 sin(0 {vsmall} {freq} 0 0 0)
rsrc src tx 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
let period = 1/2.45e9
save src ant tx rx xcore.xtxsh.n2 xcore.xtxsh.n1 xcore.xtxsh.g3 xcore.xtxsh.g2 xcore.xtxsh.g1
+ xcore.xtxsh.b3 xcore.xtxsh.b2 xcore.xtxsh.b1 xcore.xrxser.n2 xcore.xrxser.n1
+ xcore.xrxser.g3 xcore.xrxser.g2 xcore.xrxser.g1 xcore.xrxser.b3 xcore.xrxser.b2 xcore.xrxser.b1
+ xcore.xtxser.g1 xcore.xtxser.b1 xcore.xrxsh.g1 xcore.xrxsh.b1 tx_core ant_core vss_core rx_core
set wr_singlescale
set wr_vecnames
option numdgt=15

* small signal; 0.1 ps steps (4000 a cycle): with 4 ps, trapezoidal steps pumped the floating
* bodies up to 0.4 V above their settled level and the body figures moved by up to 0.15 V with the step.
* 8.5 ns holds the 20 cycles that are measured, since nothing needs settling at -10 dBm; the gain
* reads within 0.00002 dB of a 40 ns run at tt and ff_hot (doc/records.md)
tran 2p 8.5n 0 0.1p
let out = v(ant)
wrdata small.dat src out

* large signal
let vlarge = 2*sqrt(2*50*1e-3*10^1.2)
alter @vsrc[sin] = [ 0 $&vlarge 2.45e9 0 0 0 ]
tran 2p 40n 0 0.1p
let out = v(ant)
let txsh3_d = v(tx_core)
let txsh3_g = v(xcore.xtxsh.g3)
let txsh3_s = v(xcore.xtxsh.n2)
let txsh3_b = v(xcore.xtxsh.b3)
let txsh2_d = v(xcore.xtxsh.n2)
let txsh2_g = v(xcore.xtxsh.g2)
let txsh2_s = v(xcore.xtxsh.n1)
let txsh2_b = v(xcore.xtxsh.b2)
let txsh1_d = v(xcore.xtxsh.n1)
let txsh1_g = v(xcore.xtxsh.g1)
let txsh1_s = v(vss_core)
let txsh1_b = v(xcore.xtxsh.b1)
let rxser3_d = v(ant_core)
let rxser3_g = v(xcore.xrxser.g3)
let rxser3_s = v(xcore.xrxser.n2)
let rxser3_b = v(xcore.xrxser.b3)
let rxser2_d = v(xcore.xrxser.n2)
let rxser2_g = v(xcore.xrxser.g2)
let rxser2_s = v(xcore.xrxser.n1)
let rxser2_b = v(xcore.xrxser.b2)
let rxser1_d = v(xcore.xrxser.n1)
let rxser1_g = v(xcore.xrxser.g1)
let rxser1_s = v(rx_core)
let rxser1_b = v(xcore.xrxser.b1)
let txser_d = v(tx_core)
let txser_g = v(xcore.xtxser.g1)
let txser_s = v(ant_core)
let txser_b = v(xcore.xtxser.b1)
let rxsh_d = v(rx_core)
let rxsh_g = v(xcore.xrxsh.g1)
let rxsh_s = v(vss_core)
let rxsh_b = v(xcore.xrxsh.b1)
wrdata large.dat src out txsh3_d txsh3_g txsh3_s txsh3_b txsh2_d txsh2_g txsh2_s txsh2_b
+ txsh1_d txsh1_g txsh1_s txsh1_b rxser3_d rxser3_g rxser3_s rxser3_b rxser2_d rxser2_g rxser2_s rxser2_b
+ rxser1_d rxser1_g rxser1_s rxser1_b txser_d txser_g txser_s txser_b rxsh_d rxsh_g rxsh_s rxsh_b

* on tx_series body against the mean of its drain and source
let body_error = v(xcore.xtxser.b1) - (v(tx_core) + v(ant_core))/2
meas tran txser_body_error_v max body_error from=30n to=40n
meas tran txser_body_error_neg_v min body_error from=30n to=40n
.endc
.end
