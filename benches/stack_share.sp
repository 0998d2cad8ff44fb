gleam_antenna stack_share: largest share of the off tx_shunt and rx_series stacks' swing across one device, 2.45 GHz
* the drawn core alone with every arm off, control pins held at 0 V through 200 ohm, the
* output resistance of an arm driver; ports 1 ant, 2 tx, 3 rx, each 50 ohm, and each stack
* driven from its top end alone

.include $ROOT/cells/switch_core.spice

* solver: KLU, as in the other small-signal benches (doc/failures.md)
.option klu

vvdd vdd 0 {vdd}

* every arm off
vtxser ctl_txser_src 0 0
vtxsh ctl_txsh_src 0 0
vrxser ctl_rxser_src 0 0
vrxsh ctl_rxsh_src 0 0
rtxser ctl_txser_src ctl_txser 200
rtxsh ctl_txsh_src ctl_txsh 200
rrxser ctl_rxser_src ctl_rxser 200
rrxsh ctl_rxsh_src ctl_rxsh 200

xcore ant tx rx ctl_txser ctl_txsh ctl_rxser ctl_rxsh vdd 0 switch_core

* ports, tx driven first
vant ant 0 dc 0 ac 0 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1

* tx_shunt, from tx down to vss
ac lin 1 2.45e9 2.45e9
let swing = mag(v(tx))
let top = mag(v(tx) - v(xcore.xtxsh.n2))
let middle = mag(v(xcore.xtxsh.n2) - v(xcore.xtxsh.n1))
let bottom = mag(v(xcore.xtxsh.n1))
let largest = top
if middle > largest
  let largest = middle
end
if bottom > largest
  let largest = bottom
end
* no swing leaves the figure unprinted, which fails the row
if swing > 0
  let share_txsh = largest / swing
  print share_txsh
else
  echo "stack_share: no swing across tx_shunt"
end

* rx_series, from ant down to rx
alter @vtx[acmag] = 0
alter @vant[acmag] = 1
ac lin 1 2.45e9 2.45e9
let swing = mag(v(ant) - v(rx))
let top = mag(v(ant) - v(xcore.xrxser.n2))
let middle = mag(v(xcore.xrxser.n2) - v(xcore.xrxser.n1))
let bottom = mag(v(xcore.xrxser.n1) - v(rx))
let largest = top
if middle > largest
  let largest = middle
end
if bottom > largest
  let largest = bottom
end
if swing > 0
  let share_rxser = largest / swing
  print share_rxser
else
  echo "stack_share: no swing across rx_series"
end
.endc
.end
