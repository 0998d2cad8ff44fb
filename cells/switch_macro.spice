* switch_macro: the drawn core and its four arm drivers, placed as one hard macro
* the strap resistors of core_straps.spice stay at the macro's rf pins in the level above

.include switch_core.spice
.include ctrl_driver.spice

.subckt switch_macro ant tx rx on_txser on_txsh on_rxser on_rxsh vdd vss

xdtxser on_txser ctl_txser vdd vss ctrl_driver
xdtxsh on_txsh ctl_txsh vdd vss ctrl_driver
xdrxser on_rxser ctl_rxser vdd vss ctrl_driver
xdrxsh on_rxsh ctl_rxsh vdd vss ctrl_driver

xcore ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd vss switch_core

.ends switch_macro
