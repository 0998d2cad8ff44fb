* a netlist in the form that Magic writes for the stack of junctions_schematic.spice, whose top island is drawn onto vss
.subckt switch_core tx ctl vdd vss
X0 tx xtxsh_g2 xtxsh_n1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 xtxsh_n1 xtxsh_g2 tx vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 xtxsh_n1 xtxsh_g1 vss xtxsh_b1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 ctl xtxsh_g2 vss sky130_fd_pr__res_high_po_0p35 l=15.1
X4 ctl xtxsh_g1 vss sky130_fd_pr__res_high_po_0p35 l=15.1
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
X6 xtxsh_b1 vss vss sky130_fd_pr__res_high_po_0p35 l=25.9
X7 vdd dnw_txsh vss sky130_fd_pr__res_high_po_0p35 l=99.5
C0 xtxsh_b1 dnw_txsh 22.08f
C1 dnw_txsh vss 70.80f
C2 tx vss 3.1f
.ends
