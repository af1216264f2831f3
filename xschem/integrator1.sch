v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator} -400 -700 0 0 0.6 0.6 {}
T {OTA1} -20 -560 0 0 0.4 0.4 {}
T {Top-plate switches} 1000 -560 0 0 0.4 0.4 {}
T {Common-mode feedback} 2000 -560 0 0 0.4 0.4 {}
T {Integrating and DAC plates, U = 13.21 um square} 3000 -560 0 0 0.4 0.4 {}
T {OAP and OAN are the OTA drains and OUTP and OUTN the plates. The level above
joins them, and CMFB to LG, so that a loop bench can break each loop.} -400 -640 0 0 0.25 0.25 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -390 0 0 {name=p3 lab=XP}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=XN}
C {iopin.sym} -400 -330 0 0 {name=p5 lab=DP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=DN}
C {iopin.sym} -400 -270 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -210 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -180 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 -150 0 0 {name=p11 lab=VBP}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 -90 0 0 {name=p13 lab=P1B}
C {ipin.sym} -400 -60 0 0 {name=p14 lab=P2}
C {ipin.sym} -400 -30 0 0 {name=p15 lab=P2B}
C {iopin.sym} -400 0 0 0 {name=p16 lab=OAP}
C {iopin.sym} -400 30 0 0 {name=p17 lab=OAN}
C {iopin.sym} -400 60 0 0 {name=p18 lab=CMFB}
C {iopin.sym} -400 90 0 0 {name=p19 lab=LG}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 W=42 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=LG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=OAN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {load: six 7/4 units of VBP for 9 uA; L=4 keeps its gds a fifth of the pair's} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M4 W=42 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=LG}
C {lab_pin.sym} 520 -370 0 1 {name=l7 lab=OAP}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=VDD}
T {matches M3} 560 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1 W=396 L=3 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=OAN}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=SP}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {input pair: 1190 um2 puts its gate capacitance near the summing-node capacitance;
weak inversion gives 210 uS at 9 uA; L=3 for 45 dB and flat gain over +-0.3 V} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M2 W=396 L=3 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 lab=OAP}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 520 -120 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -150 0 1 {name=l16 lab=VSS}
T {matches M1} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M5 W=24 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 230 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 270 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l20 lab=VSS}
T {tail: twelve 2/4 units of VBN in 2 um fingers like the reference, 18 uA, 1.5 to 2.6 V/us over the corners} 310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M6 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=VCM}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -400 0 0 {name=M7 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l25 lab=XP}
C {lab_pin.sym} 1230 -400 0 0 {name=l26 lab=P1B}
C {lab_pin.sym} 1270 -370 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 1270 -400 0 1 {name=l28 lab=VDD}
T {XP reset to VCM: 1.6 kOhm at slow-cold 1.62 V, 13 ns into 8 pF} 1320 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M8 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 1020 -220 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 1020 -250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -250 0 0 {name=M9 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -280 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 1230 -250 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 1270 -220 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 1270 -250 0 1 {name=l36 lab=VDD}
T {matches M6 and M7} 1320 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M10 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -100 0 0 {name=M11 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l41 lab=XP}
C {lab_pin.sym} 1230 -100 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 1270 -70 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1270 -100 0 1 {name=l44 lab=VDD}
T {charge transfer: 0.8 kOhm at slow-cold keeps the pole of 8 pF
well above the loop crossover} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=M12 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 980 50 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 1020 80 0 1 {name=l47 lab=SN}
C {lab_pin.sym} 1020 50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 50 0 0 {name=M13 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 20 0 1 {name=l49 lab=XN}
C {lab_pin.sym} 1230 50 0 0 {name=l50 lab=P2B}
C {lab_pin.sym} 1270 80 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 1270 50 0 1 {name=l52 lab=VDD}
T {matches M10 and M11} 1320 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -420 0 0 {name=CCP model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -450 0 0 {name=l53 lab=CMFB}
C {lab_pin.sym} 2000 -390 0 0 {name=l54 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -420 0 0 {name=CCN model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -450 0 0 {name=l55 lab=CMFB}
C {lab_pin.sym} 2150 -390 0 0 {name=l56 lab=OUTN}
T {sensing plates, 0.5 pF each: a third of the load-gate capacitance} 2200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -280 0 0 {name=CSP model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -310 0 0 {name=l57 lab=CSB}
C {lab_pin.sym} 2000 -250 0 0 {name=l58 lab=CSAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -280 0 0 {name=CSN model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -310 0 0 {name=l59 lab=CSB}
C {lab_pin.sym} 2150 -250 0 0 {name=l60 lab=CSAN}
T {refresh plates, 0.25 pF each: the common mode settles by a third a cycle} 2200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=M14 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l61 lab=CSAP}
C {lab_pin.sym} 1980 -100 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 2020 -70 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 2020 -100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -100 0 0 {name=M15 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 -130 0 1 {name=l65 lab=CSAP}
C {lab_pin.sym} 2130 -100 0 0 {name=l66 lab=P1B}
C {lab_pin.sym} 2170 -70 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 2170 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 -100 0 0 {name=M16 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 -130 0 1 {name=l69 lab=CSAP}
C {lab_pin.sym} 2330 -100 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 2370 -70 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 2370 -100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -100 0 0 {name=M17 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l73 lab=CSAP}
C {lab_pin.sym} 2480 -100 0 0 {name=l74 lab=P2B}
C {lab_pin.sym} 2520 -70 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 2520 -100 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 50 0 0 {name=M18 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l77 lab=CSAN}
C {lab_pin.sym} 1980 50 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 2020 80 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 2020 50 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 50 0 0 {name=M19 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 20 0 1 {name=l81 lab=CSAN}
C {lab_pin.sym} 2130 50 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 2170 80 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 2170 50 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 50 0 0 {name=M20 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 20 0 1 {name=l85 lab=CSAN}
C {lab_pin.sym} 2330 50 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 2370 80 0 1 {name=l87 lab=OUTN}
C {lab_pin.sym} 2370 50 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 50 0 0 {name=M21 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 20 0 1 {name=l89 lab=CSAN}
C {lab_pin.sym} 2480 50 0 0 {name=l90 lab=P2B}
C {lab_pin.sym} 2520 80 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} 2520 50 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M22 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l93 lab=CSB}
C {lab_pin.sym} 1980 200 0 0 {name=l94 lab=P1}
C {lab_pin.sym} 2020 230 0 1 {name=l95 lab=VBP}
C {lab_pin.sym} 2020 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 200 0 0 {name=M23 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 170 0 1 {name=l97 lab=CSB}
C {lab_pin.sym} 2130 200 0 0 {name=l98 lab=P1B}
C {lab_pin.sym} 2170 230 0 1 {name=l99 lab=VBP}
C {lab_pin.sym} 2170 200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 200 0 0 {name=M24 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 170 0 1 {name=l101 lab=CSB}
C {lab_pin.sym} 2330 200 0 0 {name=l102 lab=P2}
C {lab_pin.sym} 2370 230 0 1 {name=l103 lab=CMFB}
C {lab_pin.sym} 2370 200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=M25 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l105 lab=CSB}
C {lab_pin.sym} 2480 200 0 0 {name=l106 lab=P2B}
C {lab_pin.sym} 2520 230 0 1 {name=l107 lab=CMFB}
C {lab_pin.sym} 2520 200 0 1 {name=l108 lab=VDD}
T {M14 to M25: refresh switches at 5 um, the smallest lvt gate under 4 kOhm at slow-cold} 2000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -420 0 0 {name=CIP[37:0] model=cap_mim_m3_1 W=13.21 L=13.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -450 0 0 {name=l109 lab=SP}
C {lab_pin.sym} 3000 -390 0 0 {name=l110 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -420 0 0 {name=CIN[37:0] model=cap_mim_m3_1 W=13.21 L=13.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -450 0 0 {name=l111 lab=SN}
C {lab_pin.sym} 3150 -390 0 0 {name=l112 lab=OUTP}
T {CINT1: 38 U a side, 13.56 pF, for a1 = 2 CFB1 / CINT1 = 0.105, which keeps the settled
swing of v1 at full scale within the flat range of OTA1 at fast-hot with a fifth in hand} 3200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -250 0 0 {name=CFP[1:0] model=cap_mim_m3_1 W=13.21 L=13.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 0 {name=l113 lab=XP}
C {lab_pin.sym} 3000 -220 0 0 {name=l114 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -250 0 0 {name=CFN[1:0] model=cap_mim_m3_1 W=13.21 L=13.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -280 0 0 {name=l115 lab=XN}
C {lab_pin.sym} 3150 -220 0 0 {name=l116 lab=DN}
T {CFB1: 2 U a side, 0.714 pF, so that +-0.5 pF maps to density 0.15 to 0.85} 3200 -270 0 0 0.2 0.2 {}
