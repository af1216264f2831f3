kaycapsigma comparator offset from a slow input ramp
.include @HEADER@
.include @NETLIST@
.include @DIR@/@CLOCKS@

* Tighten the tolerance: at reltol=1e-3 a node near 0.9 V converges only to
* about 0.9 mV, more than the input steps
.options method=trap reltol=1e-5

* Supply through 1 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Differential ramp about VCM through the source impedance of the second
* integrator's output in phase 1, as the comparator bench takes it
vinp inp_source 0 pwl(0 {vcm-@SPAN@/4} @STOP@ {vcm+@SPAN@/4})
rinp inp_source inp 35k
cinp inp 0 0.79p
vinn inn_source 0 pwl(0 {vcm+@SPAN@/4} @STOP@ {vcm-@SPAN@/4})
rinn inn_source inn 35k
cinn inn 0 0.79p

xcomp vdd 0 inp inn p1 bit bitb p1db comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n @STOP@ 0 10n
let vid = v(inp) - v(inn)
wrdata @DIR@/comparator.txt vid v(bit)
.endc
.end
