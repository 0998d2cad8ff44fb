gleam_antenna switching: peaks on the rf ports at each mode change, no rf input
* whole circuit with the sequencer; transmit is made from reset, then tx_en
* falls to turn to receive and rises again to turn back, each through isolate,
* with tx, ant and rx each on 50 ohm

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/cells/macro_straps.spice
.include $ROOT/cells/switch_macro.spice
.include $ROOT/cells/gleam_antenna.spice
.include $ROOT/build/seq/seq.spice

vvdd vdd 0 {vdd}

* clock edges at 5 ns + k * 31.25 ns; each mode edge follows a rising clock edge by 1 ns,
* and the next edge or the end comes nine clocks later
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n)
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vmode mode_src 0 pwl(0 {vdd} 224.75n {vdd} 224.95n 0 506n 0 506.2n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
rmode mode_src tx_en 100

xtop ant tx rx tx_en clk rst_n vdd 0 gleam_antenna

* ports
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save tx_en tx ant rx xtop.xmacro.ctl_txser xtop.xmacro.ctl_txsh xtop.xmacro.ctl_rxser xtop.xmacro.ctl_rxsh

* the arm drivers switch their ctl nets in 40 to 130 ps (10 to 90%, tt), and the sharpest
* port peaks last about as long, so the truncation error is held tight (trtol 0.1 against
* the default 7) and the step control puts 10 to 27 points on each edge, with 20 ps between
* edges. Against fixed 5 ps steps at tt and ff_hot every peak read within 0.4%, in a quarter
* of the time
option trtol=0.1
tran 5p 787.25n 0 20p
wrdata switching.dat tx_en tx ant rx xtop.xmacro.ctl_txser xtop.xmacro.ctl_txsh xtop.xmacro.ctl_rxser xtop.xmacro.ctl_rxsh

let tx_mv = 1000*abs(v(tx))
let ant_mv = 1000*abs(v(ant))
let rx_mv = 1000*abs(v(rx))

* transmit before the first change, clock running
meas tran steady_peak_tx_mv max tx_mv from=174.75n to=224.75n
meas tran steady_peak_ant_mv max ant_mv from=174.75n to=224.75n
meas tran steady_peak_rx_mv max rx_mv from=174.75n to=224.75n

* transmit to receive
meas tran to_rx_peak_tx_mv max tx_mv from=224.75n to=506n
meas tran to_rx_peak_ant_mv max ant_mv from=224.75n to=506n
meas tran to_rx_peak_rx_mv max rx_mv from=224.75n to=506n

* receive to transmit
meas tran to_tx_peak_tx_mv max tx_mv from=506n to=787.25n
meas tran to_tx_peak_ant_mv max ant_mv from=506n to=787.25n
meas tran to_tx_peak_rx_mv max rx_mv from=506n to=787.25n
rusage time
.endc
.end
