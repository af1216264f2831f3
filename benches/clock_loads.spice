* Loads of the clock phases and of the bit, as in the modulator
* Kit transistors of the sizes drawn in sampler1, integrator1 and integrator2
* stand for the switch gates, each with its drain and source at the level
* that it passes. The comparator, which P1 and P1DB also drive, is placed by
* the deck. Keep these sizes equal to the cells' when a switch is resized.

* Estimate wire loads, about 400 um of second metal on each phase and on the bit
cwire_p1 p1 0 50f
cwire_p1b p1b 0 50f
cwire_p1d p1d 0 50f
cwire_p1db p1db 0 50f
cwire_p2 p2 0 50f
cwire_p2b p2b 0 50f
cwire_p2d p2d 0 50f
cwire_p2db p2db 0 50f
cwire_bit bit 0 50f
cwire_bitb bitb 0 50f

* P1 and P1B, top-plate and common-mode refresh gates of both integrators
xp1_int1_top vcm p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=2
xp1_int1_cm vcm p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=3
xp1_int2 vcm p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=5
xp1b_int1_top vcm p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=2
xp1b_int1_cm vcm p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=3
xp1b_int2 vcm p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=5

* P2 and P2B, charge-transfer and common-mode gates of both integrators
xp2_int1_transfer vcm p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58
+ ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=2
xp2_int1_cm vcm p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=3
xp2_int2 vcm p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=5
xp2b_int1_transfer vcm p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58
+ ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=2
xp2b_int1_cm vcm p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=3
xp2b_int2 vcm p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=5

* P1D and P1DB, bottom-plate gates of the sampler and of the second integrator
xp1d_exc vrefn p1d vrefn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xp1d_test vrefn p1d vrefn 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xp1d_dac1 vrefn p1d vrefn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xp1d_int2_input vcm p1d vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=2
xp1d_dac2 vrefn p1d vrefn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58
+ ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=2
xp1db_ccm vrefp p1db vrefp vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xp1db_dac1 vrefp p1db vrefp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=2
xp1db_int2_input vcm p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=2
xp1db_dac2 vrefp p1db vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2

* P2D and P2DB, bottom-plate gates of the sampler and of the second integrator
xp2d_ccm vrefn p2d vrefn 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xp2d_dac1 vrefn p2d vrefn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xp2d_int2_input vcm p2d vcm 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=2
xp2d_dac2 vrefn p2d vrefn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58
+ ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=2
xp2db_exc vrefp p2db vrefp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58
+ ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xp2db_test vrefp p2db vrefp vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xp2db_dac1 vrefp p2db vrefp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=2
xp2db_int2_input vcm p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=2
xp2db_dac2 vrefp p2db vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2

* BIT and BITB, DAC decode gates of the sampler and of the second integrator
xbit_dac1_p vrefp bit vrefp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=2
xbit_dac1_n vrefn bit vrefn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xbit_dac2_p vrefp bit vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xbit_dac2_n vrefn bit vrefn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58
+ ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=2
xbitb_dac1_p vrefp bitb vrefp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=2
xbitb_dac1_n vrefn bitb vrefn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xbitb_dac2_p vrefp bitb vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=2
xbitb_dac2_n vrefn bitb vrefn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58
+ ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=2
* Bit-stream driver into a tester input
xbs bit 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
cbs bs 0 5p
