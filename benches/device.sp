nfet_01v8 switch device: on resistance and off capacitance per um
* one device at the switch's own bias: gate and body fed through 20k, all
* terminals at 0 V dc, ron from a 10 mV drain step, coff from the admittance
* at 2.45 GHz with the gate and body floating on their resistors

.param width=100 fingers=20 freq=2.45e9

* on device
xon don gon 0 bon sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={fingers/2*5*0.29} as={(fingers/2+1)*5*0.29} pd={fingers*0.58} ps={(fingers/2+1)*0.58+10}
rgon gon vgon 20k
vgon vgon 0 {vdd}
rbon bon 0 20k
vdon don 0 dc 0.01

* off device
xoff doff goff 0 boff sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={fingers/2*5*0.29} as={(fingers/2+1)*5*0.29} pd={fingers*0.58} ps={(fingers/2+1)*0.58+10}
rgoff goff 0 20k
rboff boff 0 20k
vdoff doff 0 dc 0 ac 1

.control
set num_threads=1
let width = 100
op
let ron_w_ohm_um = 0.01/(-vdon#branch)*width
print ron_w_ohm_um
ac lin 1 2.45e9 2.45e9
let y = -vdoff#branch
let coff_ff_per_um = imag(y)/(2*pi*frequency)/width*1e15
let goff_us_per_um = real(y)/width*1e6
print coff_ff_per_um goff_us_per_um
.endc
.end
