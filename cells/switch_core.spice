* switch_core: the four arms, their deep n-well returns and the port wiring

.subckt switch_core ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss

xtxser tx ant ctl_txser vss dnw_txser tx_series
xtxsh tx ctl_txsh vss dnw_txsh tx_shunt
xrxser ant rx ctl_rxser vss dnw_rxser rx_series
xrxsh rx ctl_rxsh vss dnw_rxsh rx_shunt

* deep n-well returns: 100k keeps each well off ac ground, so the island junctions do not tie the bodies down
xrdnw1 vdd dnw_txser vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw2 vdd dnw_txsh vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw3 vdd dnw_rxser vss sky130_fd_pr__res_high_po_0p35 l=99.5
xrdnw4 vdd dnw_rxsh vss sky130_fd_pr__res_high_po_0p35 l=99.5

* port wiring
cwant ant vss 20f
cwtx tx vss 10f
cwrx rx vss 10f

.ends switch_core
