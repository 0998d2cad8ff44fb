* switch_core: the four arms and their deep n-well returns, the drawn cell

.include tx_series.spice
.include tx_shunt.spice
.include rx_series.spice
.include rx_shunt.spice

.subckt switch_core ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss

xtxser tx ant ctl_txser vss tx_series
xtxsh tx ctl_txsh vss tx_shunt
xrxser ant rx ctl_rxser vss rx_series
xrxsh rx ctl_rxsh vss rx_shunt

* deep n-well returns: 100k sets each well's dc level only; at 2.45 GHz each well sits near
* the substrate through its 33 to 185 fF to it, which loads every body through its island
xrdnw1 vdd dnw_txser vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw2 vdd dnw_txsh vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw3 vdd dnw_rxser vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw4 vdd dnw_rxsh vss sky130_fd_pr__res_high_po_0p35 l=99.5

.ends switch_core
