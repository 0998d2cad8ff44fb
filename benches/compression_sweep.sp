gleam_antenna compression_sweep: tx to ant at -10, 16, 20 and 24 dBm available, 2.45 GHz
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
save src ant
set wr_singlescale
set wr_vecnames
option numdgt=15

* small signal, then each large drive, with the steps of the compression bench
tran 2p 40n 0 0.1p
let out = v(ant)
wrdata small.dat src out
foreach dbm 16 20 24
  let vlarge = 2*sqrt(2*50*1e-3*10^($dbm/10))
  alter @vsrc[sin] = [ 0 $&vlarge 2.45e9 0 0 0 ]
  tran 2p 40n 0 0.1p
  let out = v(ant)
  wrdata large_$dbm src out
end
.endc
.end
