* core_straps: strap and contact resistance of the drawn switch core, at its ports
* the extraction is capacitance only, so these carry the straps' resistance into every bench;
* each value is the largest that layout/switch_core.tcl prints for the arms on that port

.subckt core_straps tx ant rx vss tx_core ant_core rx_core vss_core
rtx tx tx_core 0.046
rant ant ant_core 0.361
rrx rx rx_core 0.045
rvss vss vss_core 0.359
.ends core_straps
