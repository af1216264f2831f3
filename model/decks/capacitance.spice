kaycapsigma capacitances of both integrators
.include @HEADER@
.include @NETLIST@
.include @DIR@/board.spice
.include @DIR@/clocks.spice
.param dcap=0 test_level=0 tpol_level=0 bit_level=0
.options reltol=1e-4

* Hold every output and summing node at VCM with a source that carries its
* current. The drains are joined to the plates.
vjoin1p v1p x1p 0
vjoin1n v1n x1n 0
vjoin2p v2p x2p 0
vjoin2n v2n x2n 0
vout1p v1p 0 dc {vcm} ac 0
vout1n v1n 0 dc {vcm} ac 0
vout2p v2p 0 dc {vcm} ac 0
vout2n v2n 0 dc {vcm} ac 0
vsum1p xint1.sp 0 dc {vcm} ac 0
vsum1n xint1.sn 0 dc {vcm} ac 0
vsum2p xint2.sp 0 dc {vcm} ac 0
vsum2n xint2.sn 0 dc {vcm} ac 0

* Hold the top plates, which no switch holds in the frozen state, through
* 100 MOhm, which adds no imaginary part to their admittance
rtop1p xp vcm 100meg
rtop1n xn vcm 100meg
rtop2p xint2.xp vcm 100meg
rtop2n xint2.xn vcm 100meg

* Common-mode holds of the load gates, as the switched-capacitor feedback
* keeps them in steady state
rhold1 lg1 hold1 100meg
ehold1 hold1 0 vol='v(vbp) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)'
rhold2 lg2 hold2 100meg
ehold2 hold2 0 vol='v(vbp) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)'

* Comparator as the second integrator's load
xcomp vdd 0 v2p v2n p1 cbit cbitb p1db comparator

* Differential current into each pair of summing nodes
itop1p 0 xp dc 0 ac 0
itop1n 0 xn dc 0 ac 0
itop2p 0 xint2.xp dc 0 ac 0
itop2n 0 xint2.xn dc 0 ac 0

.control
set num_threads=1
let omega = 2 * pi * @FREQ@

* Frozen state: P1 and P2 off, P1D on, in normal mode
alterparam p1_on = 0
alterparam p2_on = 0
alterparam p1d_on = 1
alterparam p2d_on = 0
reset

* Inject into the first summing nodes, and read CFB1 from the DAC current
alter itop1p acmag = 1
alter itop1n acmag = 1
alter itop1n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let normal_xp = imag(1 / v(xp)) / omega
let normal_xn = imag(-1 / v(xn)) / omega
let cfb1_p = imag(-i(vdac_p) / (v(xp) - v(dp))) / omega
let cfb1_n = imag(-i(vdac_n) / (v(xn) - v(dn))) / omega
print normal_xp normal_xn cfb1_p cfb1_n
alter itop1p acmag = 0
alter itop1n acmag = 0

* Inject into the second summing nodes, and read CS2 from the first
* integrator's output source and CFB2 from the VREFN current (BIT low)
alter itop2p acmag = 1
alter itop2n acmag = 1
alter itop2n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let cx2_p = imag(1 / v(xint2.xp)) / omega
let cx2_n = imag(-1 / v(xint2.xn)) / omega
let cs2_p = imag(i(vout1n) / (v(xint2.xp) - v(v1n))) / omega
let cs2_n = imag(i(vout1p) / (v(xint2.xn) - v(v1p))) / omega
let cfb2_p = imag(-i(vref2) / (v(xint2.xp) - v(vrefn2))) / omega
print cx2_p cx2_n cs2_p cs2_n cfb2_p
alter itop2p acmag = 0
alter itop2n acmag = 0

* Drive both OTA inputs differentially with the summing switches open
alter vsum1p acmag = 1
alter vsum1n acmag = 1
alter vsum1n acphase = 180
alter vsum2p acmag = 1
alter vsum2n acmag = 1
alter vsum2n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let input1_p = imag(-i(vsum1p) / v(xint1.sp)) / omega
let input1_n = imag(-i(vsum1n) / v(xint1.sn)) / omega
let input2_p = imag(-i(vsum2p) / v(xint2.sp)) / omega
let input2_n = imag(-i(vsum2n) / v(xint2.sn)) / omega
print input1_p input1_n input2_p input2_n
alter vsum1p acmag = 0
alter vsum1n acmag = 0
alter vsum2p acmag = 0
alter vsum2n acmag = 0

* TEST mode, TPOL low
alterparam test_level = 1
alterparam tpol_level = 0
reset
alter itop1p acmag = 1
alter itop1n acmag = 1
alter itop1n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let test0_xp = imag(1 / v(xp)) / omega
let test0_xn = imag(-1 / v(xn)) / omega
print test0_xp test0_xn
alter itop1p acmag = 0
alter itop1n acmag = 0

* TEST mode, TPOL high
alterparam test_level = 1
alterparam tpol_level = 1
reset
alter itop1p acmag = 1
alter itop1n acmag = 1
alter itop1n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let test1_xp = imag(1 / v(xp)) / omega
let test1_xn = imag(-1 / v(xn)) / omega
print test1_xp test1_xn
alter itop1p acmag = 0
alter itop1n acmag = 0

alterparam test_level = 0
alterparam tpol_level = 0

* Integrating state: P2 and P2D on, in normal mode
alterparam p1d_on = 0
alterparam p2_on = 1
alterparam p2d_on = 1
reset

* Drive both outputs differentially: CINT from the far summing node, the
* load from the rest of the output current
alter vout1p acmag = 1
alter vout1n acmag = 1
alter vout1n acphase = 180
alter vout2p acmag = 1
alter vout2n acmag = 1
alter vout2n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let cint1_p = imag(i(vsum1n) / v(v1p)) / omega
let cint1_n = imag(i(vsum1p) / v(v1n)) / omega
let output1_p = imag(-i(vout1p) / v(v1p)) / omega
let output1_n = imag(-i(vout1n) / v(v1n)) / omega
let cint2_p = imag(i(vsum2n) / v(v2p)) / omega
let cint2_n = imag(i(vsum2p) / v(v2n)) / omega
let output2_p = imag(-i(vout2p) / v(v2p)) / omega
let output2_n = imag(-i(vout2n) / v(v2n)) / omega
print cint1_p cint1_n output1_p output1_n cint2_p cint2_n output2_p output2_n
alter vout1p acmag = 0
alter vout1n acmag = 0
alter vout2p acmag = 0
alter vout2n acmag = 0

* Drive both OTA inputs differentially for the transconductance
alter vsum1p acmag = 1
alter vsum1n acmag = 1
alter vsum1n acphase = 180
alter vsum2p acmag = 1
alter vsum2n acmag = 1
alter vsum2n acphase = 180
ac lin 1 @FREQ@ @FREQ@
let gm1 = real((i(vjoin1n) - i(vjoin1p)) / (v(xint1.sp) - v(xint1.sn)))
let gm2 = real((i(vjoin2n) - i(vjoin2p)) / (v(xint2.sp) - v(xint2.sn)))
print gm1 gm2
.endc
.end
