v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling network} -400 -700 0 0 0.6 0.6 {}
T {Mode decode} 0 -560 0 0 0.4 0.4 {}
T {Excitation, common-mode and test drives} 1000 -560 0 0 0.4 0.4 {}
T {Pin isolation and test-pair selection} 2000 -560 0 0 0.4 0.4 {}
T {Feedback DAC bottom plates} 3000 -560 0 0 0.4 0.4 {}
T {Plates} 4000 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -470 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -410 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -350 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=EXC}
C {iopin.sym} -400 -290 0 0 {name=p7 lab=SNP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=SNN}
C {ipin.sym} -400 -230 0 0 {name=p9 lab=TEST}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=TPOL}
C {ipin.sym} -400 -170 0 0 {name=p11 lab=BIT}
C {ipin.sym} -400 -140 0 0 {name=p12 lab=BITB}
C {ipin.sym} -400 -110 0 0 {name=p13 lab=P1D}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=P1DB}
C {ipin.sym} -400 -50 0 0 {name=p15 lab=P2D}
C {ipin.sym} -400 -20 0 0 {name=p16 lab=P2DB}
C {iopin.sym} -400 10 0 0 {name=p17 lab=XP}
C {iopin.sym} -400 40 0 0 {name=p18 lab=XN}
C {iopin.sym} -400 70 0 0 {name=p19 lab=DP}
C {iopin.sym} -400 100 0 0 {name=p20 lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TESTB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI1N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=TESTB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l10 lab=TESTB}
C {lab_pin.sym} 270 -370 0 1 {name=l11 lab=TESTI}
C {lab_pin.sym} 270 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MI2N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l13 lab=TESTI}
C {lab_pin.sym} 230 -300 0 0 {name=l14 lab=TESTB}
C {lab_pin.sym} 270 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MI3P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l18 lab=TPOL}
C {lab_pin.sym} 520 -370 0 1 {name=l19 lab=TPOLB}
C {lab_pin.sym} 520 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MI3N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=TPOLB}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=TPOL}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=VSS}
T {mode inverters: minimum devices, the levels are static} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MR1PA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=TESTB}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=MR1M}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR1PB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=MR1M}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=TPOL}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=TA}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MR1NA W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=TA}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=TESTB}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MR1NB W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l37 lab=TA}
C {lab_pin.sym} 130 100 0 0 {name=l38 lab=TPOL}
C {lab_pin.sym} 170 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 170 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MI4P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 230 -100 0 0 {name=l42 lab=TA}
C {lab_pin.sym} 270 -70 0 1 {name=l43 lab=TAB}
C {lab_pin.sym} 270 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MI4N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l45 lab=TAB}
C {lab_pin.sym} 230 0 0 0 {name=l46 lab=TA}
C {lab_pin.sym} 270 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MR2PA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l50 lab=TESTB}
C {lab_pin.sym} 520 -70 0 1 {name=l51 lab=MR2M}
C {lab_pin.sym} 520 -100 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MR2PB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l53 lab=MR2M}
C {lab_pin.sym} 480 0 0 0 {name=l54 lab=TPOLB}
C {lab_pin.sym} 520 30 0 1 {name=l55 lab=TB}
C {lab_pin.sym} 520 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MR2NA W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l57 lab=TB}
C {lab_pin.sym} 480 100 0 0 {name=l58 lab=TESTB}
C {lab_pin.sym} 520 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=MR2NB W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l61 lab=TB}
C {lab_pin.sym} 630 100 0 0 {name=l62 lab=TPOLB}
C {lab_pin.sym} 670 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 670 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=MI5P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 730 -100 0 0 {name=l66 lab=TB}
C {lab_pin.sym} 770 -70 0 1 {name=l67 lab=TBB}
C {lab_pin.sym} 770 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MI5N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l69 lab=TBB}
C {lab_pin.sym} 730 0 0 0 {name=l70 lab=TB}
C {lab_pin.sym} 770 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l72 lab=VSS}
T {TA = TEST and not TPOL puts the larger plate on XP (density 0.75); TB swaps them} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MX1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l73 lab=EXC}
C {lab_pin.sym} 980 -400 0 0 {name=l74 lab=P1D}
C {lab_pin.sym} 1020 -370 0 1 {name=l75 lab=EXA}
C {lab_pin.sym} 1020 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MX2 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l77 lab=EXA}
C {lab_pin.sym} 980 -250 0 0 {name=l78 lab=TESTB}
C {lab_pin.sym} 1020 -220 0 1 {name=l79 lab=VREFN}
C {lab_pin.sym} 1020 -250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=MX3 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l81 lab=VREFP}
C {lab_pin.sym} 1230 -400 0 0 {name=l82 lab=P2DB}
C {lab_pin.sym} 1270 -370 0 1 {name=l83 lab=EXB}
C {lab_pin.sym} 1270 -400 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -250 0 0 {name=MX4 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -280 0 1 {name=l85 lab=EXB}
C {lab_pin.sym} 1230 -250 0 0 {name=l86 lab=TESTI}
C {lab_pin.sym} 1270 -220 0 1 {name=l87 lab=EXC}
C {lab_pin.sym} 1270 -250 0 1 {name=l88 lab=VDD}
T {EXC drive: 0.3 kOhm stacks, small beside the 2 kOhm sensor leads} 1300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MT1 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l89 lab=TEX}
C {lab_pin.sym} 980 -50 0 0 {name=l90 lab=P1D}
C {lab_pin.sym} 1020 -20 0 1 {name=l91 lab=VREFN}
C {lab_pin.sym} 1020 -50 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -50 0 0 {name=MT2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -80 0 1 {name=l93 lab=TEX}
C {lab_pin.sym} 1130 -50 0 0 {name=l94 lab=TESTB}
C {lab_pin.sym} 1170 -20 0 1 {name=l95 lab=VREFN}
C {lab_pin.sym} 1170 -50 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=MT3 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l97 lab=VREFP}
C {lab_pin.sym} 1380 -50 0 0 {name=l98 lab=P2DB}
C {lab_pin.sym} 1420 -20 0 1 {name=l99 lab=TXB}
C {lab_pin.sym} 1420 -50 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MT4 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l101 lab=TXB}
C {lab_pin.sym} 1380 100 0 0 {name=l102 lab=TESTB}
C {lab_pin.sym} 1420 130 0 1 {name=l103 lab=TEX}
C {lab_pin.sym} 1420 100 0 1 {name=l104 lab=VDD}
T {test-pair drive: 4 pF of plates, held still outside TEST} 1450 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MC1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l105 lab=VREFP}
C {lab_pin.sym} 980 300 0 0 {name=l106 lab=P1DB}
C {lab_pin.sym} 1020 330 0 1 {name=l107 lab=CCMB}
C {lab_pin.sym} 1020 300 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MC2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 270 0 1 {name=l109 lab=CCMB}
C {lab_pin.sym} 1230 300 0 0 {name=l110 lab=P2D}
C {lab_pin.sym} 1270 330 0 1 {name=l111 lab=VREFN}
C {lab_pin.sym} 1270 300 0 1 {name=l112 lab=VSS}
T {CCM drive: VREFP while sampling, VREFN for the transfer, against 4 pF} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=MS1N W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l113 lab=SNP}
C {lab_pin.sym} 1980 -400 0 0 {name=l114 lab=TESTB}
C {lab_pin.sym} 2020 -370 0 1 {name=l115 lab=XP}
C {lab_pin.sym} 2020 -400 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MS1P W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l117 lab=XP}
C {lab_pin.sym} 2180 -400 0 0 {name=l118 lab=TESTI}
C {lab_pin.sym} 2220 -370 0 1 {name=l119 lab=SNP}
C {lab_pin.sym} 2220 -400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=MS2N W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l121 lab=SNN}
C {lab_pin.sym} 1980 -250 0 0 {name=l122 lab=TESTB}
C {lab_pin.sym} 2020 -220 0 1 {name=l123 lab=XN}
C {lab_pin.sym} 2020 -250 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -250 0 0 {name=MS2P W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l125 lab=XN}
C {lab_pin.sym} 2180 -250 0 0 {name=l126 lab=TESTI}
C {lab_pin.sym} 2220 -220 0 1 {name=l127 lab=SNN}
C {lab_pin.sym} 2220 -250 0 1 {name=l128 lab=VDD}
T {pin isolation: 20 um lvt gates, 0.8 kOhm at slow-cold in the charge path} 2450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -50 0 0 {name=MS3N W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l129 lab=TAT}
C {lab_pin.sym} 1980 -50 0 0 {name=l130 lab=TA}
C {lab_pin.sym} 2020 -20 0 1 {name=l131 lab=XP}
C {lab_pin.sym} 2020 -50 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -50 0 0 {name=MS3P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -80 0 1 {name=l133 lab=XP}
C {lab_pin.sym} 2180 -50 0 0 {name=l134 lab=TAB}
C {lab_pin.sym} 2220 -20 0 1 {name=l135 lab=TAT}
C {lab_pin.sym} 2220 -50 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MS4N W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l137 lab=TAT}
C {lab_pin.sym} 1980 100 0 0 {name=l138 lab=TB}
C {lab_pin.sym} 2020 130 0 1 {name=l139 lab=XN}
C {lab_pin.sym} 2020 100 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MS4P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l141 lab=XN}
C {lab_pin.sym} 2180 100 0 0 {name=l142 lab=TBB}
C {lab_pin.sym} 2220 130 0 1 {name=l143 lab=TAT}
C {lab_pin.sym} 2220 100 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 250 0 0 {name=MS5N W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l145 lab=TBT}
C {lab_pin.sym} 1980 250 0 0 {name=l146 lab=TB}
C {lab_pin.sym} 2020 280 0 1 {name=l147 lab=XP}
C {lab_pin.sym} 2020 250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 250 0 0 {name=MS5P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l149 lab=XP}
C {lab_pin.sym} 2180 250 0 0 {name=l150 lab=TBB}
C {lab_pin.sym} 2220 280 0 1 {name=l151 lab=TBT}
C {lab_pin.sym} 2220 250 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MS6N W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l153 lab=TBT}
C {lab_pin.sym} 1980 400 0 0 {name=l154 lab=TA}
C {lab_pin.sym} 2020 430 0 1 {name=l155 lab=XN}
C {lab_pin.sym} 2020 400 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MS6P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l157 lab=XN}
C {lab_pin.sym} 2180 400 0 0 {name=l158 lab=TAB}
C {lab_pin.sym} 2220 430 0 1 {name=l159 lab=TBT}
C {lab_pin.sym} 2220 400 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 550 0 0 {name=MS7N W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l161 lab=TAT}
C {lab_pin.sym} 1980 550 0 0 {name=l162 lab=TESTB}
C {lab_pin.sym} 2020 580 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 2020 550 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 550 0 0 {name=MS7P W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l165 lab=VCM}
C {lab_pin.sym} 2180 550 0 0 {name=l166 lab=TESTI}
C {lab_pin.sym} 2220 580 0 1 {name=l167 lab=TAT}
C {lab_pin.sym} 2220 550 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MS8N W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l169 lab=TBT}
C {lab_pin.sym} 1980 700 0 0 {name=l170 lab=TESTB}
C {lab_pin.sym} 2020 730 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 2020 700 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 700 0 0 {name=MS8P W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l173 lab=VCM}
C {lab_pin.sym} 2180 700 0 0 {name=l174 lab=TESTI}
C {lab_pin.sym} 2220 730 0 1 {name=l175 lab=TBT}
C {lab_pin.sym} 2220 700 0 1 {name=l176 lab=VDD}
T {selection: 10 um lvt gates, 1.6 kOhm at slow-cold into 2.4 pF} 2450 -90 0 0 0.2 0.2 {}
T {outside TEST the top plates rest at VCM through 5 um gates, under 4 kOhm at slow-cold} 2450 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MD1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l177 lab=VREFP}
C {lab_pin.sym} 2980 -400 0 0 {name=l178 lab=P1DB}
C {lab_pin.sym} 3020 -370 0 1 {name=l179 lab=DPA}
C {lab_pin.sym} 3020 -400 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=MD2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 1 {name=l181 lab=DPA}
C {lab_pin.sym} 2980 -250 0 0 {name=l182 lab=BITB}
C {lab_pin.sym} 3020 -220 0 1 {name=l183 lab=DP}
C {lab_pin.sym} 3020 -250 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -400 0 0 {name=MD3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -430 0 1 {name=l185 lab=VREFP}
C {lab_pin.sym} 3230 -400 0 0 {name=l186 lab=P2DB}
C {lab_pin.sym} 3270 -370 0 1 {name=l187 lab=DPB}
C {lab_pin.sym} 3270 -400 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -250 0 0 {name=MD4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -280 0 1 {name=l189 lab=DPB}
C {lab_pin.sym} 3230 -250 0 0 {name=l190 lab=BIT}
C {lab_pin.sym} 3270 -220 0 1 {name=l191 lab=DP}
C {lab_pin.sym} 3270 -250 0 1 {name=l192 lab=VDD}
T {DP to VREFP in phase 1 for a one, in phase 2 for a zero} 3300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -400 0 0 {name=MD5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -430 0 1 {name=l193 lab=DP}
C {lab_pin.sym} 3480 -400 0 0 {name=l194 lab=P1D}
C {lab_pin.sym} 3520 -370 0 1 {name=l195 lab=DPC}
C {lab_pin.sym} 3520 -400 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -250 0 0 {name=MD6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -280 0 1 {name=l197 lab=DPC}
C {lab_pin.sym} 3480 -250 0 0 {name=l198 lab=BITB}
C {lab_pin.sym} 3520 -220 0 1 {name=l199 lab=VREFN}
C {lab_pin.sym} 3520 -250 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 -400 0 0 {name=MD7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -430 0 1 {name=l201 lab=DP}
C {lab_pin.sym} 3730 -400 0 0 {name=l202 lab=P2D}
C {lab_pin.sym} 3770 -370 0 1 {name=l203 lab=DPD}
C {lab_pin.sym} 3770 -400 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 -250 0 0 {name=MD8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -280 0 1 {name=l205 lab=DPD}
C {lab_pin.sym} 3730 -250 0 0 {name=l206 lab=BIT}
C {lab_pin.sym} 3770 -220 0 1 {name=l207 lab=VREFN}
C {lab_pin.sym} 3770 -250 0 1 {name=l208 lab=VSS}
T {DP to VREFN in phase 1 for a zero, in phase 2 for a one} 3800 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -50 0 0 {name=MD9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -80 0 1 {name=l209 lab=VREFP}
C {lab_pin.sym} 2980 -50 0 0 {name=l210 lab=P1DB}
C {lab_pin.sym} 3020 -20 0 1 {name=l211 lab=DNA}
C {lab_pin.sym} 3020 -50 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MD10 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l213 lab=DNA}
C {lab_pin.sym} 2980 100 0 0 {name=l214 lab=BIT}
C {lab_pin.sym} 3020 130 0 1 {name=l215 lab=DN}
C {lab_pin.sym} 3020 100 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -50 0 0 {name=MD11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -80 0 1 {name=l217 lab=VREFP}
C {lab_pin.sym} 3230 -50 0 0 {name=l218 lab=P2DB}
C {lab_pin.sym} 3270 -20 0 1 {name=l219 lab=DNB}
C {lab_pin.sym} 3270 -50 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 100 0 0 {name=MD12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 70 0 1 {name=l221 lab=DNB}
C {lab_pin.sym} 3230 100 0 0 {name=l222 lab=BITB}
C {lab_pin.sym} 3270 130 0 1 {name=l223 lab=DN}
C {lab_pin.sym} 3270 100 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -50 0 0 {name=MD13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -80 0 1 {name=l225 lab=DN}
C {lab_pin.sym} 3480 -50 0 0 {name=l226 lab=P1D}
C {lab_pin.sym} 3520 -20 0 1 {name=l227 lab=DNC}
C {lab_pin.sym} 3520 -50 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MD14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l229 lab=DNC}
C {lab_pin.sym} 3480 100 0 0 {name=l230 lab=BIT}
C {lab_pin.sym} 3520 130 0 1 {name=l231 lab=VREFN}
C {lab_pin.sym} 3520 100 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 -50 0 0 {name=MD15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -80 0 1 {name=l233 lab=DN}
C {lab_pin.sym} 3730 -50 0 0 {name=l234 lab=P2D}
C {lab_pin.sym} 3770 -20 0 1 {name=l235 lab=DND}
C {lab_pin.sym} 3770 -50 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 100 0 0 {name=MD16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 70 0 1 {name=l237 lab=DND}
C {lab_pin.sym} 3730 100 0 0 {name=l238 lab=BITB}
C {lab_pin.sym} 3770 130 0 1 {name=l239 lab=VREFN}
C {lab_pin.sym} 3770 100 0 1 {name=l240 lab=VSS}
T {DN is DP's complement. Stacks of about 1.5 kOhm settle 0.71 pF in 2 ns} 3000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -420 0 0 {name=CCMP model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -450 0 0 {name=l241 lab=XP}
C {lab_pin.sym} 4000 -390 0 0 {name=l242 lab=CCMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4150 -420 0 0 {name=CCMN model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 4150 -450 0 0 {name=l243 lab=XN}
C {lab_pin.sym} 4150 -390 0 0 {name=l244 lab=CCMB}
T {CCM: 2 pF a side cancels the sensor's 2 pF common part} 4200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -250 0 0 {name=CTA0 model=cap_mim_m3_1 W=28.51 L=28.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -280 0 0 {name=l245 lab=TAT}
C {lab_pin.sym} 4000 -220 0 0 {name=l246 lab=TEX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4150 -250 0 0 {name=CTA[1:0] model=cap_mim_m3_1 W=13.21 L=13.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 4150 -280 0 0 {name=l247 lab=TAT}
C {lab_pin.sym} 4150 -220 0 0 {name=l248 lab=TEX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -250 0 0 {name=CTB0 model=cap_mim_m3_1 W=28.51 L=28.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -280 0 0 {name=l249 lab=TBT}
C {lab_pin.sym} 4300 -220 0 0 {name=l250 lab=TEX}
T {test pair: B = C0 - U = 1.643 pF in each, and CTA adds two U plates} 4350 -270 0 0 0.2 0.2 {}
C {capa.sym} 4000 0 0 0 {name=CWEX value=20f}
C {lab_pin.sym} 4000 -30 0 0 {name=l251 lab=EXC}
C {lab_pin.sym} 4000 30 0 0 {name=l252 lab=VSS}
C {capa.sym} 4150 0 0 0 {name=CWTX value=20f}
C {lab_pin.sym} 4150 -30 0 0 {name=l253 lab=TEX}
C {lab_pin.sym} 4150 30 0 0 {name=l254 lab=VSS}
C {capa.sym} 4300 0 0 0 {name=CWCM value=20f}
C {lab_pin.sym} 4300 -30 0 0 {name=l255 lab=CCMB}
C {lab_pin.sym} 4300 30 0 0 {name=l256 lab=VSS}
C {capa.sym} 4450 0 0 0 {name=CWDP value=20f}
C {lab_pin.sym} 4450 -30 0 0 {name=l257 lab=DP}
C {lab_pin.sym} 4450 30 0 0 {name=l258 lab=VSS}
C {capa.sym} 4600 0 0 0 {name=CWDN value=20f}
C {lab_pin.sym} 4600 -30 0 0 {name=l259 lab=DN}
C {lab_pin.sym} 4600 30 0 0 {name=l260 lab=VSS}
T {estimated wire loads, about 200 um each} 4000 80 0 0 0.2 0.2 {}
