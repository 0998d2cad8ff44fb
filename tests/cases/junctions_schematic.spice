* a schematic cut down to one shunt stack and its deep n-well return

.include junctions_stack.spice

.subckt switch_core tx ctl vdd vss
xtxsh tx ctl vss stack
xrdnw vdd dnw_txsh vss sky130_fd_pr__res_high_po_0p35 l=99.5
.ends switch_core
