gleam_antenna harmonics: second and third harmonics at ant in transmit, 0 and 12 dBm available
* core and drivers in transmit, the sequencer outputs held by sources through
* 1k; tx fed from a 50 ohm source, ant and rx loaded with 50 ohm

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice

.param freq=2.45e9
.param vlow={2*sqrt(2*50*1e-3)}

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
vsrc src 0 dc 0 sin(0 {vlow} {freq} 0 0 0)
rsrc src tx 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save src ant

* 0.1 ps steps: at tt, 0.05 ps moved either harmonic by 0.06 dB at most and 1 ps moved the
* third by 0.3 dB; the post script reads the last 40 cycles of each 20 ns run

* lower drive, 0 dBm, for the slopes
tran 2p 20n 0 0.1p
let out = v(ant)
wrdata low.dat src out

* 12 dBm
let vhigh = 2*sqrt(2*50*1e-3*10^1.2)
alter @vsrc[sin] = [ 0 $&vhigh 2.45e9 0 0 0 ]
tran 2p 20n 0 0.1p
let out = v(ant)
wrdata high.dat src out
.endc
.end
