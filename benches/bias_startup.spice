bias start-up from a supply ramp

* Set defaults for runs by hand
.param vdd=1.8 tramp=1u
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fclk=512e3 csen=2e-12 rsen=2e3 cpar=3e-12
.csparam tramp={tramp}

* Ramp the supply through 1 Ohm
vsupply vramp 0 pwl(0 0 {tramp} {vdd})
rsupply vramp vdd_cell 1

xbias vdd_cell 0 vbn vbp bias

* Load VBN with the OTA1 and OTA2 tail replicas
* The fingers follow the integrator schematics, because the width per finger moves
* the mirror ratio by up to 15 % in the kit's binned models.
vtailhold dtail 0 0.3
vtail1 dtail dtail1 0
xtail1 dtail1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
+ nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0
vtail2 dtail dtail2 0
xtail2 dtail2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* Load VBP with the OTA1 load replica
vloadhold dload 0 0.9
vload1 dload1 dload 0
xload1 dload1 vbp vdd_cell vdd_cell sky130_fd_pr__pfet_01v8 W=42 L=4 nf=6 ad=6.09 as=8.12 pd=43.74
+ ps=58.32 nrd=0.0069048 nrs=0.0069048 sa=0 sb=0 sd=0

.control
* Run the ramp and an 80 us window after it
* Gear integration is used because the trapezoidal rule leaves a slowly decaying
* step-to-step ringing of about 1 % in the ammeter currents.
echo "bias_startup: ramp and window"
option method=gear
let tstop = tramp + 80e-6
tran 10n $&tstop 0 20n

* Measure the settling of the tail and load replicas
echo "bias_startup: settling"
let itail = i(vtail1)
let iload = i(vload1)
let tail_floor = 3.6e-6
let load_floor = 1.8e-6
.include measure/settle.spice
.endc

.end
