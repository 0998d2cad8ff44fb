* tx_series: one nfet_01v8 in deep n-well between tx (a) and ant (b)

.subckt tx_series a b ctl vss

* 200 um in 40 fingers of 5 um: 5.3 ohm at ss_hot (1070 ohm um), 0.45 dB of the tx budget
xm1 a g1 b b1 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=33 as=34.45 pd=213.2 ps=223.78

* rg*w = 4.8 Mohm um: follows the swing when off (wrc > 40 at res low), settles in 10 ns when on (res high)
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=23.2
* rb*w = 8 Mohm um, so the body follows the mean of drain and source
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=39.2

.ends tx_series
