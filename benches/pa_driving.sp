gleam_antenna pa_driving: transmit to receive with the pa still driving 12 dBm
* whole circuit with the sequencer; the 12 dBm tone at tx runs through the
* mode edge and after it, as from a pa that is switched off late

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/cells/macro_straps.spice
.include $ROOT/cells/switch_macro.spice
.include $ROOT/cells/gleam_antenna.spice
.include $ROOT/build/seq/seq.spice

.param vpa={2*sqrt(2*50*1e-3*pwr(10,1.2))}

vvdd vdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n)
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vmode mode_src 0 pulse({vdd} 0 286.35n 200p 200p 1u 2u)
rclk clk_src clk 100
rrst rst_src rst_n 100
rmode mode_src tx_en 100

xtop ant tx rx tx_en clk rst_n vdd 0 gleam_antenna

vtx tx_src 0 dc 0 sin(0 {vpa} 2.45e9)
rtx tx_src tx 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
save tx ant rx
tran 5p 640n 0 20p
meas tran tx_peak_transmit_v max v(tx) from=200n to=280n
meas tran tx_peak_receive_v max v(tx) from=500n to=640n
meas tran ant_peak_receive_v max v(ant) from=500n to=640n
meas tran rx_peak_receive_v max v(rx) from=500n to=640n
meas tran rx_peak_isolate_v max v(rx) from=400n to=440n
.endc
.end
