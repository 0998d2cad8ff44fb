* a two-device shunt stack whose top device has its body on vss

.subckt stack rf ctl vss
xm2 rf g2 n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 n1 g1 vss b1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xrg2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrb2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
.ends stack
