gleam_antenna idle: static supply current with the clock stopped, in each mode
* whole circuit, ports on 50 ohm with no tone; eight clocks take the switch
* into its mode, then the clock stays low and the vdd current is averaged

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/gleam_antenna.spice
.include $ROOT/build/seq/seq.spice

* solver: KLU; in receive at ff and 1.62 V the default sparse solver let the bodies of the
* on rx_series devices drift to 1 V and stalled (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}
.csparam supply={vdd}

* eight clock pulses, then held low
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n 8)
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vmode mode_src 0 dc {vdd}
rclk clk_src clk 100
rrst rst_src rst_n 100
rmode mode_src tx_en 100

xtop ant tx rx tx_en clk rst_n vdd 0 gleam_antenna

rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
save vvdd#branch xtop.ctl_txser xtop.ctl_rxser

* transmit
tran 100p 800n 0 1n
meas tran tx_series_gate find v(xtop.ctl_txser) at=790n
meas tran idle_average avg vvdd#branch from=400n to=800n
let idle_ua = -idle_average*1e6
print idle_ua

* receive
alter vmode dc = 0
tran 100p 800n 0 1n
meas tran rx_series_gate find v(xtop.ctl_rxser) at=790n
meas tran idle_average avg vvdd#branch from=400n to=800n
let idle_ua = -idle_average*1e6
print idle_ua
.endc
.end
