* rx_shunt: one nfet_01v8 in deep n-well from rx to ground

.subckt rx_shunt rf ctl vss

* 200 um in 40 fingers: 5.3 ohm at ss_hot, with the 50 ohm port gives the isolation its last 20 dB
xm1 rf g1 vss b1 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=34.45 as=33 pd=223.78 ps=213.2

* rg*w = 4.8 Mohm um, rb*w = 8 Mohm um
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=23.2
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=39.2

.ends rx_shunt
