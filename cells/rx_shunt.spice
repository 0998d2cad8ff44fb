* rx_shunt: one nfet_01v8 in deep n-well from rx to ground

.subckt rx_shunt rf ctl vss dnw

* 200 um in 40 fingers: 5.3 ohm at ss_hot, with the 50 ohm port gives the isolation its last 20 dB
xm1 drf g1 ds b1 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=30.45 pd=11.6 ps=22.18

* rg*w = 4.8 Mohm um, rb*w = 8 Mohm um
xrg1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=23.2
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=39.2

* p-well island 23 x 8 um, deep n-well 29 x 14 um
xdpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=184 perim=62
xdnw vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=406 perim=86

* straps and contacts, 1 ohm in all, until the layout gives its own figure
rsrf rf drf 0.5
rss ds vss 0.5

* wire load
cwrf rf vss 8f

.ends rx_shunt
