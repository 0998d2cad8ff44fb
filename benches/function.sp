gleam_antenna function: reset, transmit, receive, transmit with the sequencer acting
* whole circuit; a 2.45 GHz tone at tx and a 2.40 GHz tone at ant, both
* -10 dBm available, run all the time so each phase shows where each goes.
* the run starts with both series state bits set and reset released, is reset,
* is released with tx_en high, and sees a second mode edge inside a dwell

.include $ROOT/cells/switch_core.spice
.include $ROOT/cells/core_straps.spice
.include $ROOT/build/seq/seq.spice

.param vtone={2*sqrt(2*50*1e-3*pwr(10,-1))}

vvdd vdd 0 {vdd}

* digital inputs through 100 ohm, 200 ps edges; clock edges at 5 ns + k * 31.25 ns
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 15.425n 31.25n)
vrst rst_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd})
vmode mode_src 0 pwl(0 {vdd} 349.85n {vdd} 350.05n 0 693.6n 0 693.8n {vdd}
+ 724.85n {vdd} 725.05n 0 1006.1n 0 1006.3n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
rmode mode_src tx_en 100

* the levels of gleam_antenna, with the core in the deck itself so its gates can be probed
xseq clk rst_n tx_en on_txser on_txsh on_rxser on_rxsh vdd 0 seq
xdtxser on_txser ctl_txser vdd 0 ctrl_driver
xdtxsh on_txsh ctl_txsh vdd 0 ctrl_driver
xdrxser on_rxser ctl_rxser vdd 0 ctrl_driver
xdrxsh on_rxsh ctl_rxsh vdd 0 ctrl_driver
xstraps tx ant rx 0 tx_core ant_core rx_core vss_core core_straps
xcore ant_core tx_core rx_core ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss_core switch_core

* both series state bits set before the first reset; the slave latch node of each
* flop is set too, or the flop can come up holding the other value
.ic v(xseq.state_0)={vdd} v(xseq.state_1)={vdd}
.ic v(xseq.xreg_state_0.a_1283_21#)=0 v(xseq.xreg_state_1.a_1283_21#)=0

* ports
vtx tx_src 0 dc 0 sin(0 {vtone} 2.45e9)
rtx tx_src tx 50
vant ant_src 0 dc 0 sin(0 {vtone} 2.40e9)
rant ant_src ant 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save tx_en rst_n clk ant rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh
+ xcore.xtxser.g1 xcore.xrxser.g3
tran 5p 1300n 0 20p

let g_txser = v(xcore.xtxser.g1)
let g_rxser = v(xcore.xrxser.g3)
wrdata function.dat tx_en rst_n clk ctl_txser ctl_txsh ctl_rxser ctl_rxsh g_txser g_rxser ant rx

* expected state, windows clear of the gate transients
echo "8 30 isolate" > phases.txt
echo "70 155 isolate" >> phases.txt
echo "200 340 tx" >> phases.txt
echo "462 502 isolate" >> phases.txt
echo "545 690 rx" >> phases.txt
echo "805 845 isolate" >> phases.txt
echo "890 1000 rx" >> phases.txt
echo "1112 1157 isolate" >> phases.txt
echo "1200 1300 tx" >> phases.txt
.endc
.end
