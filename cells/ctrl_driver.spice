* ctrl_driver: two-inverter chain from a sequencer output to one arm's gate resistors

.subckt ctrl_driver in out vdd vss

* first stage, about 5 fF on the sequencer cell
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, about 200 ohm against the 4 kohm of a stack's gate resistors in parallel
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=0.58 ps=9.16
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16

* wire load to the arm
cwout out vss 10f

.ends ctrl_driver
