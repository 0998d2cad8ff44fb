gleam_antenna turnaround: mode edge to within 0.1 dB of final loss, both directions
* whole circuit with the sequencer; two runs, each from reset: receive to
* transmit with a -10 dBm tone at tx, then transmit to receive with the tone at
* ant; the mode edge comes 1 ns after a rising clock edge, the longest latency

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/cells/macro_straps.spice
.include $ROOT/cells/switch_macro.spice
.include $ROOT/cells/gleam_antenna.spice
.include $ROOT/build/seq/seq.spice

.param vtone={2*sqrt(2*50*1e-3*pwr(10,-1))}

vvdd vdd 0 {vdd}
.csparam supply={vdd}

* digital inputs through 100 ohm, 200 ps edges; clock edges at 5 ns + k * 31.25 ns
* the mode edge follows the clock edge at 223.75 ns, three clocks after the first
* mode is made at 130 ns and settled
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n)
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vmode mode_src 0 pulse(0 {vdd} 224.75n 200p 200p 1u 2u)
rclk clk_src clk 100
rrst rst_src rst_n 100
rmode mode_src tx_en 100

xtop ant tx rx tx_en clk rst_n vdd 0 gleam_antenna

* ports
vtx tx_src 0 dc 0 sin(0 {vtone} 2.45e9)
rtx tx_src tx 50
vant ant_src 0 dc 0 sin(0 0 2.45e9)
rant ant_src ant 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save tx_en ant rx

* 30 ps steps, 13.6 a cycle of the tone: against 20 ps steps, at tt and ss_hot, the
* settling times moved by one rf cycle at most and the final gains read up to 0.007 dB lower

* receive to transmit
tran 5p 577.5n 0 30p
let mode = v(tx_en)
let out = v(ant)
wrdata to_tx.dat mode out

* transmit to receive
let vtone = 2*sqrt(2*50*1e-3*0.1)
alter @vtx[sin] = [ 0 0 2.45e9 ]
alter @vant[sin] = [ 0 $&vtone 2.45e9 ]
alter @vmode[pulse] = [ $&supply 0 224.75e-9 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 577.5n 0 30p
let mode = v(tx_en)
let out = v(rx)
wrdata to_rx.dat mode out
.endc
.end
