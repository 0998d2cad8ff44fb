nfet_01v8 switch device and res_high_po_0p35: figures per um
* one device at the switch's own bias: gate and body fed through 20k, all
* terminals at 0 V dc, ron from a 10 mV drain step, coff from the admittance
* at 2.45 GHz with the gate and body floating on their resistors

.param width=100 fingers=20 freq=2.45e9

* junctions as Magic extracts the kit's generator: fingers of 5 um, strips of 0.33 um between
* gates and 0.31 um at the two ends; the perimeters include the gate edges, which the kit's
* bsim4 takes out itself
.param finger=5 inner=0.33 outer=0.31
.param drain_area={fingers/2*finger*inner} drain_perim={fingers/2*2*(finger+inner)}
.param source_area={((fingers/2-1)*inner+2*outer)*finger}
.param source_perim={(fingers/2-1)*2*(finger+inner)+4*(finger+outer)}
.param short=10 long=50

* on device
xon don gon 0 bon sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
rgon gon vgon 20k
vgon vgon 0 {vdd}
rbon bon 0 20k
vdon don 0 dc 0.01

* off device
xoff doff goff 0 boff sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
rgoff goff 0 20k
rboff boff 0 20k
vdoff doff 0 dc 0 ac 1

* gate driven alone, on and off
xgon 0 ggon 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
vggon ggon 0 dc {vdd} ac 1
xgoff 0 ggoff 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
vggoff ggoff 0 dc 0 ac 1

* body driven alone, gate on and off
xbon 0 gbon 0 bbon sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
vgbon gbon 0 {vdd}
vbbon bbon 0 dc 0 ac 1
xboff 0 0 0 bboff sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
vbboff bboff 0 dc 0 ac 1

* resistor at two lengths, per um from the slope and heads from the intercept
xrshort rshort 0 0 sky130_fd_pr__res_high_po_0p35 l={short}
vrshort rshort 0 dc 0.01
xrlong rlong 0 0 sky130_fd_pr__res_high_po_0p35 l={long}
vrlong rlong 0 dc 0.01

.control
set num_threads=1
let width = 100
let short = 10
let long = 50
op
let ron_w_ohm_um = 0.01/(-vdon#branch)*width
print ron_w_ohm_um
let rshort = 0.01/(-vrshort#branch)
let rlong = 0.01/(-vrlong#branch)
let rpoly_ohm_per_um = (rlong - rshort)/(long - short)
let rpoly_heads_ohm = rshort - rpoly_ohm_per_um*short
print rpoly_ohm_per_um rpoly_heads_ohm
ac lin 1 2.45e9 2.45e9
let omega = 2*pi*real(frequency)
let y = -vdoff#branch
let coff_ff_per_um = imag(y)/omega/width*1e15
let goff_us_per_um = real(y)/width*1e6
print coff_ff_per_um goff_us_per_um
let cgate_on_ff_per_um = imag(-vggon#branch)/omega/width*1e15
let cgate_off_ff_per_um = imag(-vggoff#branch)/omega/width*1e15
let cbody_on_ff_per_um = imag(-vbbon#branch)/omega/width*1e15
let cbody_off_ff_per_um = imag(-vbboff#branch)/omega/width*1e15
print cgate_on_ff_per_um cgate_off_ff_per_um cbody_on_ff_per_um cbody_off_ff_per_um
.endc
.end
