kaycapsigma loop gains of both integrators in the integrating phase
.include @HEADER@
.include @NETLIST@
.include @DIR@/board.spice
.include @DIR@/clocks.spice
.param dcap=0 test_level=0 tpol_level=0 bit_level=0

* Break each OTA at its drains: a series source from the drain x to the
* plate y and a shunt source into the plate, all at ac 0
vbreak1p v1p x1p dc 0 ac 0
vbreak1n v1n x1n dc 0 ac 0
ibreak1p 0 v1p dc 0 ac 0
ibreak1n 0 v1n dc 0 ac 0
vbreak2p v2p x2p dc 0 ac 0
vbreak2n v2n x2n dc 0 ac 0
ibreak2p 0 v2p dc 0 ac 0
ibreak2n 0 v2n dc 0 ac 0

* DC paths across the integrating plates, and common-mode holds of the load
* gates as the switched-capacitor feedback keeps them in steady state. At
* 10 GOhm their poles lie near 1 Hz, far under the crossovers.
rhold1p v1n xint1.sp 10G
rhold1n v1p xint1.sn 10G
rhold1 lg1 hold1 10G
ehold1 hold1 0 vol='v(vbp) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)'
rhold2p v2n xint2.sp 10G
rhold2n v2p xint2.sn 10G
rhold2 lg2 hold2 10G
ehold2 hold2 0 vol='v(vbp) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)'

* Hold the sense pins, which the isolation switch leaves floating in TEST
rhold_exc exc vcm 10G
rhold_snp snp vcm 10G
rhold_snn snn vcm 10G

* Comparator as the second integrator's load
xcomp vdd 0 v2p v2n p1 cbit cbitb p1db comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Integrating state: P2 and P2D on, P1 and P1D off
alterparam p1d_on = 0
alterparam p2_on = 1
alterparam p2d_on = 1
reset

* Read the load-gate levels, from which the transients start
op
let lg1_level = v(lg1)
let lg2_level = v(lg2)
print lg1_level lg2_level

* Run each loop by double injection: a differential voltage, then a
* differential current, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The
* feedback factor is read in the current run, where drain and plate are one
* node, so that the pair's gate-drain capacitance counts as feedback.

* Loop of the first integrator
alter vbreak1p acmag = 1
alter vbreak1n acmag = 1
alter vbreak1n acphase = 180
ac dec 20 1k 1g
let tv = -(v(x1p) - v(x1n)) / (v(v1p) - v(v1n))
set voltage_plot = $curplot
alter vbreak1p acmag = 0
alter vbreak1n acmag = 0
alter ibreak1p acmag = 1
alter ibreak1n acmag = 1
alter ibreak1n acphase = 180
ac dec 20 1k 1g
alter ibreak1p acmag = 0
alter ibreak1n acmag = 0
let io = i(vbreak1n) - i(vbreak1p)
let ti = -io / (io + 2)
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi
let beta = real((v(xint1.sp) - v(xint1.sn)) / (v(v1n) - v(v1p)))
wrdata @DIR@/loop1.txt loop_mag loop_deg beta

* Loop of the second integrator
alter vbreak2p acmag = 1
alter vbreak2n acmag = 1
alter vbreak2n acphase = 180
ac dec 20 1k 1g
let tv = -(v(x2p) - v(x2n)) / (v(v2p) - v(v2n))
set voltage_plot = $curplot
alter vbreak2p acmag = 0
alter vbreak2n acmag = 0
alter ibreak2p acmag = 1
alter ibreak2n acmag = 1
alter ibreak2n acphase = 180
ac dec 20 1k 1g
alter ibreak2p acmag = 0
alter ibreak2n acmag = 0
let io = i(vbreak2n) - i(vbreak2p)
let ti = -io / (io + 2)
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi
let beta = real((v(xint2.sp) - v(xint2.sn)) / (v(v2n) - v(v2p)))
wrdata @DIR@/loop2.txt loop_mag loop_deg beta

.endc
.end
