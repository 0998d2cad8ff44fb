gleam_antenna compression_sweep: tx to ant at -10 dBm and from 12 to 26 dBm available, 2.45 GHz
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
save src ant xcore.xtxsh.n2 xcore.xtxsh.n1 xcore.xtxsh.g3 xcore.xtxsh.g2 xcore.xtxsh.g1
+ xcore.xtxsh.b3 xcore.xtxsh.b2 xcore.xtxsh.b1 xcore.xrxser.n2 xcore.xrxser.n1
+ xcore.xrxser.g3 xcore.xrxser.g2 xcore.xrxser.g1 xcore.xrxser.b3 xcore.xrxser.b2 xcore.xrxser.b1
+ xcore.xtxser.g1 xcore.xtxser.b1 xcore.xrxsh.g1 xcore.xrxsh.b1 tx_core ant_core vss_core rx_core
set wr_singlescale
set wr_vecnames
option numdgt=15

* small signal, then each large drive, with the steps and lengths of the compression bench
tran 2p 8.5n 0 0.1p
let out = v(ant)
wrdata small.dat src out

* each finished run is destroyed, because nine runs of 0.1 ps steps would otherwise stay in
* memory; the terminal voltages of every switch device are written at 20 dBm only
destroy all
foreach dbm 12 16 20 22 23 24 25 26
  let vlarge = 2*sqrt(2*50*1e-3*10^($dbm/10))
  alter @vsrc[sin] = [ 0 $&vlarge 2.45e9 0 0 0 ]
  tran 2p 40n 0 0.1p
  let out = v(ant)
  if $dbm = 20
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
    wrdata large_{$dbm}.dat src out txsh3_d txsh3_g txsh3_s txsh3_b txsh2_d txsh2_g txsh2_s txsh2_b
+ txsh1_d txsh1_g txsh1_s txsh1_b rxser3_d rxser3_g rxser3_s rxser3_b rxser2_d rxser2_g rxser2_s rxser2_b
+ rxser1_d rxser1_g rxser1_s rxser1_b txser_d txser_g txser_s txser_b rxsh_d rxsh_g rxsh_s rxsh_b
  else
    wrdata large_{$dbm}.dat src out
  end
  destroy all
end
.endc
.end
