ctrl_driver driver_edge: output edge into the gate network of the widest stack
* the driver's input through 1 kohm from a 100 ps edge, as the sequencer's outputs are held in the
* other benches; its output on rx_series' own schematic (3 x 400 um, each gate behind its own
* 11.1 um res_high_po), a and b on 50 ohm to ground; the edge is 10 to 90% of vdd, both ways

.include $ROOT/cells/rx_series.spice

vvdd vdd 0 {vdd}
.csparam supply={vdd}

vin in_src 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
rin in_src in 1k

xdut in out vdd 0 ctrl_driver

xload a b out 0 rx_series
ra a 0 50
rb b 0 50

.control
set num_threads=1
save in out
tran 2p 200n 0 10p

* a failed meas leaves its vector as it was: each starts negative, and a negative one is
* printed as a word, which no row accepts
let rise = -1
let fall = -1
meas tran rise trig v(out) val=0.1*supply rise=1 targ v(out) val=0.9*supply rise=1
meas tran fall trig v(out) val=0.9*supply fall=1 targ v(out) val=0.1*supply fall=1
if rise > 0
  let rise_ns = rise*1e9
  print rise_ns
else
  echo "rise_ns = failed"
end
if fall > 0
  let fall_ns = fall*1e9
  print fall_ns
else
  echo "fall_ns = failed"
end
.endc
.end
