* tx_shunt: three stacked nfet_01v8 from tx to ground, each in its own p-well island

.subckt tx_shunt rf ctl vss

* 3 x 300 um in 60 fingers: 10.7 ohm at ss_hot holds a still-driving 12 dBm pa to about 0.4 V at tx
xm3 rf g3 n2 b3 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=50.95 as=49.5 pd=330.38 ps=319.8
xm2 n2 g2 n1 b2 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=50.95 as=49.5 pd=330.38 ps=319.8
xm1 n1 g1 vss b1 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=50.95 as=49.5 pd=330.38 ps=319.8

* rg*w = 4.8 Mohm um, rb*w = 8 Mohm um
xrg3 ctl g3 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrg2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrb3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
xrb2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=25.9

* balancing: the island junctions pull the inner nodes to ground, so the top device takes the most
* without them; about 100 fF and 35 fF bring the worst share below 0.40 at every corner
xcb3 rf n2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* drain-source returns: 12 dBm pumps the inner nodes 0.1 to 0.2 V negative without them
xrds3 rf n2 vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrds2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrds1 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=49.3

.ends tx_shunt
