v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator} -400 -700 0 0 0.6 0.6 {}
T {OTA2} -20 -560 0 0 0.4 0.4 {}
T {Sampling and transfer switches} 1000 -560 0 0 0.4 0.4 {}
T {Common-mode feedback} 2000 -560 0 0 0.4 0.4 {}
T {Plates} 3000 -560 0 0 0.4 0.4 {}
T {Feedback DAC bottom plates} 1000 700 0 0 0.4 0.4 {}
T {Estimated wire loads} 3000 400 0 0 0.4 0.4 {}
T {OAP and OAN are the OTA drains and OUTP and OUTN the plates. The level above
joins them, and CMFB to LG, so that a loop bench can break each loop.} -400 -640 0 0 0.25 0.25 {}
C {iopin.sym} -400 -470 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -410 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -350 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -290 0 0 {name=p7 lab=VREFP}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -400 -230 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 -170 0 0 {name=p11 lab=VBP}
C {ipin.sym} -400 -140 0 0 {name=p12 lab=BIT}
C {ipin.sym} -400 -110 0 0 {name=p13 lab=BITB}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=P1}
C {ipin.sym} -400 -50 0 0 {name=p15 lab=P1B}
C {ipin.sym} -400 -20 0 0 {name=p16 lab=P2}
C {ipin.sym} -400 10 0 0 {name=p17 lab=P2B}
C {ipin.sym} -400 40 0 0 {name=p18 lab=P1D}
C {ipin.sym} -400 70 0 0 {name=p19 lab=P1DB}
C {ipin.sym} -400 100 0 0 {name=p20 lab=P2D}
C {ipin.sym} -400 130 0 0 {name=p21 lab=P2DB}
C {iopin.sym} -400 160 0 0 {name=p22 lab=OAP}
C {iopin.sym} -400 190 0 0 {name=p23 lab=OAN}
C {iopin.sym} -400 220 0 0 {name=p24 lab=CMFB}
C {iopin.sym} -400 250 0 0 {name=p25 lab=LG}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 W=14 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=LG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=OAN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {load: two 7/4 units of VBP, a third of OTA1} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M4 W=14 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=LG}
C {lab_pin.sym} 520 -370 0 1 {name=l7 lab=OAP}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=VDD}
T {matches M3} 560 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1 W=132 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=OAN}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=SP}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {input pair: a third of OTA1 in width at the same density, 70 uS} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M2 W=132 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 lab=OAP}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 520 -120 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -150 0 1 {name=l16 lab=VSS}
T {matches M1} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M5 W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 230 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 270 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l20 lab=VSS}
T {tail: four 2/4 units of VBN in 2 um fingers, 6 uA} 310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M6 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=AP}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=P1D}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M7 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l25 lab=INN}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=P1DB}
C {lab_pin.sym} 1220 -370 0 1 {name=l27 lab=AP}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VDD}
T {AP samples INN: crossing the sides makes v2 rise with v1} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M8 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l29 lab=AN}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=P1D}
C {lab_pin.sym} 1020 -220 0 1 {name=l31 lab=INP}
C {lab_pin.sym} 1020 -250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=M9 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l33 lab=INP}
C {lab_pin.sym} 1180 -250 0 0 {name=l34 lab=P1DB}
C {lab_pin.sym} 1220 -220 0 1 {name=l35 lab=AN}
C {lab_pin.sym} 1220 -250 0 1 {name=l36 lab=VDD}
T {5 um transmission gates: about 3 kOhm at slow-cold into 0.57 pF} 1260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M10 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=AP}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=P2D}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 lab=VCM}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=M11 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} 1180 -100 0 0 {name=l42 lab=P2DB}
C {lab_pin.sym} 1220 -70 0 1 {name=l43 lab=AP}
C {lab_pin.sym} 1220 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=M12 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l45 lab=AN}
C {lab_pin.sym} 980 50 0 0 {name=l46 lab=P2D}
C {lab_pin.sym} 1020 80 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 1020 50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 50 0 0 {name=M13 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 1180 50 0 0 {name=l50 lab=P2DB}
C {lab_pin.sym} 1220 80 0 1 {name=l51 lab=AN}
C {lab_pin.sym} 1220 50 0 1 {name=l52 lab=VDD}
T {A plates back to VCM for the transfer} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M14 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=XP}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=P1}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M15 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=P1B}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=XP}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 350 0 0 {name=M16 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l61 lab=XN}
C {lab_pin.sym} 980 350 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 1020 380 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 1020 350 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=M17 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l65 lab=VCM}
C {lab_pin.sym} 1180 350 0 0 {name=l66 lab=P1B}
C {lab_pin.sym} 1220 380 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 1220 350 0 1 {name=l68 lab=VDD}
T {top plates to VCM while sampling, opened first} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M18 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l69 lab=XP}
C {lab_pin.sym} 980 500 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 1020 530 0 1 {name=l71 lab=SP}
C {lab_pin.sym} 1020 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=M19 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l73 lab=SP}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=P2B}
C {lab_pin.sym} 1220 530 0 1 {name=l75 lab=XP}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 650 0 0 {name=M20 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l77 lab=XN}
C {lab_pin.sym} 980 650 0 0 {name=l78 lab=P2}
C {lab_pin.sym} 1020 680 0 1 {name=l79 lab=SN}
C {lab_pin.sym} 1020 650 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=M21 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l81 lab=SN}
C {lab_pin.sym} 1180 650 0 0 {name=l82 lab=P2B}
C {lab_pin.sym} 1220 680 0 1 {name=l83 lab=XN}
C {lab_pin.sym} 1220 650 0 1 {name=l84 lab=VDD}
T {top plates to the summing nodes for the transfer} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -420 0 0 {name=CCP model=cap_mim_m3_1 W=8.98 L=8.98 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -450 0 0 {name=l85 lab=CMFB}
C {lab_pin.sym} 2000 -390 0 0 {name=l86 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -420 0 0 {name=CCN model=cap_mim_m3_1 W=8.98 L=8.98 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -450 0 0 {name=l87 lab=CMFB}
C {lab_pin.sym} 2150 -390 0 0 {name=l88 lab=OUTN}
T {sensing plates, 0.17 pF: OTA1's scaled by a third} 2200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -280 0 0 {name=CSP model=cap_mim_m3_1 W=6.30 L=6.30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -310 0 0 {name=l89 lab=CSB}
C {lab_pin.sym} 2000 -250 0 0 {name=l90 lab=CSAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -280 0 0 {name=CSN model=cap_mim_m3_1 W=6.30 L=6.30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -310 0 0 {name=l91 lab=CSB}
C {lab_pin.sym} 2150 -250 0 0 {name=l92 lab=CSAN}
T {refresh plates, 83 fF} 2200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=M22 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l93 lab=CSAP}
C {lab_pin.sym} 1980 -100 0 0 {name=l94 lab=P1}
C {lab_pin.sym} 2020 -70 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 2020 -100 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -100 0 0 {name=M23 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 -130 0 1 {name=l97 lab=VCM}
C {lab_pin.sym} 2130 -100 0 0 {name=l98 lab=P1B}
C {lab_pin.sym} 2170 -70 0 1 {name=l99 lab=CSAP}
C {lab_pin.sym} 2170 -100 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 -100 0 0 {name=M24 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 -130 0 1 {name=l101 lab=CSAP}
C {lab_pin.sym} 2330 -100 0 0 {name=l102 lab=P2}
C {lab_pin.sym} 2370 -70 0 1 {name=l103 lab=OUTP}
C {lab_pin.sym} 2370 -100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -100 0 0 {name=M25 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 2480 -100 0 0 {name=l106 lab=P2B}
C {lab_pin.sym} 2520 -70 0 1 {name=l107 lab=CSAP}
C {lab_pin.sym} 2520 -100 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 50 0 0 {name=M26 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l109 lab=CSAN}
C {lab_pin.sym} 1980 50 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 2020 80 0 1 {name=l111 lab=VCM}
C {lab_pin.sym} 2020 50 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 50 0 0 {name=M27 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 20 0 1 {name=l113 lab=VCM}
C {lab_pin.sym} 2130 50 0 0 {name=l114 lab=P1B}
C {lab_pin.sym} 2170 80 0 1 {name=l115 lab=CSAN}
C {lab_pin.sym} 2170 50 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 50 0 0 {name=M28 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 20 0 1 {name=l117 lab=CSAN}
C {lab_pin.sym} 2330 50 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 2370 80 0 1 {name=l119 lab=OUTN}
C {lab_pin.sym} 2370 50 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 50 0 0 {name=M29 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 20 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 2480 50 0 0 {name=l122 lab=P2B}
C {lab_pin.sym} 2520 80 0 1 {name=l123 lab=CSAN}
C {lab_pin.sym} 2520 50 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M30 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l125 lab=CSB}
C {lab_pin.sym} 1980 200 0 0 {name=l126 lab=P1}
C {lab_pin.sym} 2020 230 0 1 {name=l127 lab=VBP}
C {lab_pin.sym} 2020 200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 200 0 0 {name=M31 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 170 0 1 {name=l129 lab=VBP}
C {lab_pin.sym} 2130 200 0 0 {name=l130 lab=P1B}
C {lab_pin.sym} 2170 230 0 1 {name=l131 lab=CSB}
C {lab_pin.sym} 2170 200 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 200 0 0 {name=M32 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 170 0 1 {name=l133 lab=CSB}
C {lab_pin.sym} 2330 200 0 0 {name=l134 lab=P2}
C {lab_pin.sym} 2370 230 0 1 {name=l135 lab=CMFB}
C {lab_pin.sym} 2370 200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=M33 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l137 lab=CMFB}
C {lab_pin.sym} 2480 200 0 0 {name=l138 lab=P2B}
C {lab_pin.sym} 2520 230 0 1 {name=l139 lab=CSB}
C {lab_pin.sym} 2520 200 0 1 {name=l140 lab=VDD}
T {M22 to M33: refresh switches at 5 um, the smallest lvt gate under 4 kOhm at slow-cold} 2000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -420 0 0 {name=CSAMP model=cap_mim_m3_1 W=16.73 L=16.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -450 0 0 {name=l141 lab=XP}
C {lab_pin.sym} 3000 -390 0 0 {name=l142 lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -420 0 0 {name=CSAMN model=cap_mim_m3_1 W=16.73 L=16.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -450 0 0 {name=l143 lab=XN}
C {lab_pin.sym} 3150 -390 0 0 {name=l144 lab=AN}
T {CS2: 0.57 pF, a2 = CS2 / CINT2 = 0.5} 3200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -250 0 0 {name=CIP[1:0] model=cap_mim_m3_1 W=16.73 L=16.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 0 {name=l145 lab=SP}
C {lab_pin.sym} 3000 -220 0 0 {name=l146 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -250 0 0 {name=CIN[1:0] model=cap_mim_m3_1 W=16.73 L=16.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -280 0 0 {name=l147 lab=SN}
C {lab_pin.sym} 3150 -220 0 0 {name=l148 lab=OUTP}
T {CINT2: two CS2 plates, 1.14 pF, so a2 is a ratio of equal plates} 3200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -80 0 0 {name=CFP model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -110 0 0 {name=l149 lab=XP}
C {lab_pin.sym} 3000 -50 0 0 {name=l150 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -80 0 0 {name=CFN model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -110 0 0 {name=l151 lab=XN}
C {lab_pin.sym} 3150 -50 0 0 {name=l152 lab=DN}
T {CFB2: 60 fF, c2 = 2 CFB2 / CINT2 = 2 a1 a2 = 0.105} 3200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l153 lab=VREFP}
C {lab_pin.sym} 980 800 0 0 {name=l154 lab=P1DB}
C {lab_pin.sym} 1020 830 0 1 {name=l155 lab=DPA}
C {lab_pin.sym} 1020 800 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l157 lab=DPA}
C {lab_pin.sym} 980 950 0 0 {name=l158 lab=BITB}
C {lab_pin.sym} 1020 980 0 1 {name=l159 lab=DP}
C {lab_pin.sym} 1020 950 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 800 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l161 lab=VREFP}
C {lab_pin.sym} 1230 800 0 0 {name=l162 lab=P2DB}
C {lab_pin.sym} 1270 830 0 1 {name=l163 lab=DPB}
C {lab_pin.sym} 1270 800 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 950 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 920 0 1 {name=l165 lab=DPB}
C {lab_pin.sym} 1230 950 0 0 {name=l166 lab=BIT}
C {lab_pin.sym} 1270 980 0 1 {name=l167 lab=DP}
C {lab_pin.sym} 1270 950 0 1 {name=l168 lab=VDD}
T {DP to VREFP in phase 1 for a one, in phase 2 for a zero} 1310 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l169 lab=DP}
C {lab_pin.sym} 1480 800 0 0 {name=l170 lab=P1D}
C {lab_pin.sym} 1520 830 0 1 {name=l171 lab=DPC}
C {lab_pin.sym} 1520 800 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 950 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 920 0 1 {name=l173 lab=DPC}
C {lab_pin.sym} 1480 950 0 0 {name=l174 lab=BITB}
C {lab_pin.sym} 1520 980 0 1 {name=l175 lab=VREFN}
C {lab_pin.sym} 1520 950 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 770 0 1 {name=l177 lab=DP}
C {lab_pin.sym} 1730 800 0 0 {name=l178 lab=P2D}
C {lab_pin.sym} 1770 830 0 1 {name=l179 lab=DPD}
C {lab_pin.sym} 1770 800 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 950 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 920 0 1 {name=l181 lab=DPD}
C {lab_pin.sym} 1730 950 0 0 {name=l182 lab=BIT}
C {lab_pin.sym} 1770 980 0 1 {name=l183 lab=VREFN}
C {lab_pin.sym} 1770 950 0 1 {name=l184 lab=VSS}
T {DP to VREFN in phase 1 for a zero, in phase 2 for a one} 1810 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1150 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l185 lab=VREFP}
C {lab_pin.sym} 980 1150 0 0 {name=l186 lab=P1DB}
C {lab_pin.sym} 1020 1180 0 1 {name=l187 lab=DNA}
C {lab_pin.sym} 1020 1150 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l189 lab=DNA}
C {lab_pin.sym} 980 1300 0 0 {name=l190 lab=BIT}
C {lab_pin.sym} 1020 1330 0 1 {name=l191 lab=DN}
C {lab_pin.sym} 1020 1300 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1150 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1120 0 1 {name=l193 lab=VREFP}
C {lab_pin.sym} 1230 1150 0 0 {name=l194 lab=P2DB}
C {lab_pin.sym} 1270 1180 0 1 {name=l195 lab=DNB}
C {lab_pin.sym} 1270 1150 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1300 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 1 {name=l197 lab=DNB}
C {lab_pin.sym} 1230 1300 0 0 {name=l198 lab=BITB}
C {lab_pin.sym} 1270 1330 0 1 {name=l199 lab=DN}
C {lab_pin.sym} 1270 1300 0 1 {name=l200 lab=VDD}
T {DN is DP's complement} 1310 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 1 {name=l201 lab=DN}
C {lab_pin.sym} 1480 1150 0 0 {name=l202 lab=P1D}
C {lab_pin.sym} 1520 1180 0 1 {name=l203 lab=DNC}
C {lab_pin.sym} 1520 1150 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M47 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l205 lab=DNC}
C {lab_pin.sym} 1480 1300 0 0 {name=l206 lab=BIT}
C {lab_pin.sym} 1520 1330 0 1 {name=l207 lab=VREFN}
C {lab_pin.sym} 1520 1300 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1150 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1120 0 1 {name=l209 lab=DN}
C {lab_pin.sym} 1730 1150 0 0 {name=l210 lab=P2D}
C {lab_pin.sym} 1770 1180 0 1 {name=l211 lab=DND}
C {lab_pin.sym} 1770 1150 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1300 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1270 0 1 {name=l213 lab=DND}
C {lab_pin.sym} 1730 1300 0 0 {name=l214 lab=BITB}
C {lab_pin.sym} 1770 1330 0 1 {name=l215 lab=VREFN}
C {lab_pin.sym} 1770 1300 0 1 {name=l216 lab=VSS}
T {M34 to M49: standard devices at the references, a few kOhm into 60 fF} 1000 1400 0 0 0.2 0.2 {}
C {capa.sym} 3000 500 0 0 {name=CWSP value=10f}
C {lab_pin.sym} 3000 470 0 0 {name=l217 lab=SP}
C {lab_pin.sym} 3000 530 0 0 {name=l218 lab=VSS}
C {capa.sym} 3150 500 0 0 {name=CWSN value=10f}
C {lab_pin.sym} 3150 470 0 0 {name=l219 lab=SN}
C {lab_pin.sym} 3150 530 0 0 {name=l220 lab=VSS}
T {summing nodes, about 100 um} 3200 480 0 0 0.2 0.2 {}
C {capa.sym} 3000 650 0 0 {name=CWOP value=20f}
C {lab_pin.sym} 3000 620 0 0 {name=l221 lab=OUTP}
C {lab_pin.sym} 3000 680 0 0 {name=l222 lab=VSS}
C {capa.sym} 3150 650 0 0 {name=CWON value=20f}
C {lab_pin.sym} 3150 620 0 0 {name=l223 lab=OUTN}
C {lab_pin.sym} 3150 680 0 0 {name=l224 lab=VSS}
T {outputs to the comparator, about 200 um} 3200 630 0 0 0.2 0.2 {}
C {capa.sym} 3000 800 0 0 {name=CWLG value=5f}
C {lab_pin.sym} 3000 770 0 0 {name=l225 lab=LG}
C {lab_pin.sym} 3000 830 0 0 {name=l226 lab=VSS}
T {load gates, about 50 um} 3200 780 0 0 0.2 0.2 {}
