* rx_series: three stacked nfet_01v8 between ant (a) and rx (b), each in its own p-well island

.subckt rx_series a b ctl vss

* 3 x 400 um in 80 fingers: 8 ohm at ss_hot, 0.7 dB of the rx budget
xm3 a g3 n2 b3 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=67.45 as=66 pd=436.98 ps=426.4
xm2 n2 g2 n1 b2 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=67.45 as=66 pd=436.98 ps=426.4
xm1 n1 g1 b b1 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=67.45 as=66 pd=436.98 ps=426.4

* rg*w = 4.8 Mohm um, rb*w = 8 Mohm um
xrg3 ctl g3 vss sky130_fd_pr__res_high_po_0p35 l=11.1
xrg2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=11.1
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=11.1
xrb3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=19.1
xrb2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=19.1
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19.1

* balancing toward the antenna side, which swings in transmit while rx is held by rx_shunt;
* larger top capacitors move the worst share to the rx-side device through the shared deep n-well
xcb3 a n2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* drain-source returns: 12 dBm pumps the inner nodes 0.2 V negative without them
xrds3 a n2 vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrds2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrds1 n1 b vss sky130_fd_pr__res_high_po_0p35 l=49.3

.ends rx_series
