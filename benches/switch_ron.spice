kaycapsigma switch on-resistance
.include supplies.spice

* Transmission gates as placed, lvt at L = 0.35 um with their gates at the rails:
* 5/5 um (second integrator, common-mode feedback, test-pair rests), 10/10 um
* (top plates to VCM, test-pair selection) and 20/20 um (charge transfer, pin
* isolation), each carrying 1 uA from a swept level
vlevel level 0 0.9
xn5 level vdd pass5 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xp5 level 0 pass5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
itest5 pass5 0 1u
xn10 level vdd pass10 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xp10 level 0 pass10 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
itest10 pass10 0 1u
xn20 level vdd pass20 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xp20 level 0 pass20 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
itest20 pass20 0 1u

.control
dc vlevel 0.4 1.4 0.01
let ron5 = (v(level) - v(pass5)) / 1e-6
let ron10 = (v(level) - v(pass10)) / 1e-6
let ron20 = (v(level) - v(pass20)) / 1e-6
.include measure/switch_ron.spice
.endc
