* a netlist in the form that Magic writes for the drawn core, cut down to two wells
.subckt switch_core ant tx vdd vss
X0 tx g1 ant xtxser_b1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 vdd dnw_txser vss sky130_fd_pr__res_high_po_0p35 l=99.5
X2 ant g1 tx xtxser_b1 sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=0.15
X3 tx g2 ant xtxser_b1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X4 tx g1 ant xtxser_b1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
C0 xtxser_b1 dnw_txser 22.08f
C1 dnw_txser vss 48.72f
C2 ant vss 3.1f
C3 dnw_txser xtxser_b1 0.0022p
.ends
