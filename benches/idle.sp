gleam_antenna idle: static supply current with the clock stopped, in each mode
* whole circuit, ports on 50 ohm with no tone; eight clocks take the switch
* into its mode, then the clock stays low and the vdd current is averaged;
* transmit, receive, and isolate with rst_n held low

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/cells/macro_straps.spice
.include $ROOT/cells/switch_macro.spice
.include $ROOT/cells/gleam_antenna.spice
.include $ROOT/build/seq/seq.spice

* solver: KLU; in receive at ff and 1.62 V the default sparse solver let the bodies of the
* on rx_series devices drift to 1 V and stalled (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}
.csparam supply={vdd}

* eight clock pulses, then held low
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n 8)
vrst rst_src 0 pulse(0 {vdd} 20n 200p 200p 1u 2u)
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
save vvdd#branch xtop.xmacro.ctl_txser xtop.xmacro.ctl_txsh xtop.xmacro.ctl_rxser xtop.xmacro.ctl_rxsh

* a meas that fails leaves its vector as it was, so each starts at a value that fails
* its check: mid-rail for a gate, and 1 for the average, which prints idle_ua as -1e6,
* a value the row refuses

* transmit
tran 100p 800n 0 1n
let idle_average = 1
let tx_series_gate = supply/2
let tx_shunt_gate = supply/2
let rx_series_gate = supply/2
let rx_shunt_gate = supply/2
meas tran idle_average avg vvdd#branch from=400n to=800n
meas tran tx_series_gate find v(xtop.xmacro.ctl_txser) at=800n
meas tran tx_shunt_gate find v(xtop.xmacro.ctl_txsh) at=800n
meas tran rx_series_gate find v(xtop.xmacro.ctl_rxser) at=800n
meas tran rx_shunt_gate find v(xtop.xmacro.ctl_rxsh) at=800n
let idle_ua = -idle_average*1e6
let idle_state_errors = (tx_series_gate lt 0.9*supply) + (tx_shunt_gate gt 0.1*supply)
+ + (rx_series_gate gt 0.1*supply) + (rx_shunt_gate lt 0.9*supply)
print idle_ua
print idle_state_errors

* receive
alter vmode dc = 0
tran 100p 800n 0 1n
let idle_average = 1
let tx_series_gate = supply/2
let tx_shunt_gate = supply/2
let rx_series_gate = supply/2
let rx_shunt_gate = supply/2
meas tran idle_average avg vvdd#branch from=400n to=800n
meas tran tx_series_gate find v(xtop.xmacro.ctl_txser) at=800n
meas tran tx_shunt_gate find v(xtop.xmacro.ctl_txsh) at=800n
meas tran rx_series_gate find v(xtop.xmacro.ctl_rxser) at=800n
meas tran rx_shunt_gate find v(xtop.xmacro.ctl_rxsh) at=800n
let idle_ua = -idle_average*1e6
let idle_state_errors = (tx_series_gate gt 0.1*supply) + (tx_shunt_gate lt 0.9*supply)
+ + (rx_series_gate lt 0.9*supply) + (rx_shunt_gate gt 0.1*supply)
print idle_ua
print idle_state_errors

* isolate
alter @vrst[pulse] = [ 0 0 20e-9 200e-12 200e-12 1e-6 2e-6 ]
tran 100p 800n 0 1n
let idle_average = 1
let tx_series_gate = supply/2
let tx_shunt_gate = supply/2
let rx_series_gate = supply/2
let rx_shunt_gate = supply/2
meas tran idle_average avg vvdd#branch from=400n to=800n
meas tran tx_series_gate find v(xtop.xmacro.ctl_txser) at=800n
meas tran tx_shunt_gate find v(xtop.xmacro.ctl_txsh) at=800n
meas tran rx_series_gate find v(xtop.xmacro.ctl_rxser) at=800n
meas tran rx_shunt_gate find v(xtop.xmacro.ctl_rxsh) at=800n
let idle_ua = -idle_average*1e6
let idle_state_errors = (tx_series_gate gt 0.1*supply) + (tx_shunt_gate lt 0.9*supply)
+ + (rx_series_gate gt 0.1*supply) + (rx_shunt_gate lt 0.9*supply)
print idle_ua
print idle_state_errors
.endc
.end
