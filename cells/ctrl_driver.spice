* ctrl_driver: two-inverter chain from a sequencer output to one arm's gate resistors

.subckt ctrl_driver in out vdd vss
* ad, as, pd and ps are the drawn ones (layout/ctrl_driver.tcl), as Magic extracts them, with the
* gate edges in the perimeters; the output stage's shared drain and its two sources summed

* first stage, about 5 fF on the sequencer cell
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, about 400 ohm at tt against the 4 kohm of a stack's gate resistors in parallel
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.32 as=2.48 pd=8.66 ps=17.24
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.66 as=1.24 pd=4.66 ps=9.24

.ends ctrl_driver
