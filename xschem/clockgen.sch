v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {G2 is high once phase 2 is fully open, G1 is high while phase 1 is closed} 0 -300 0 0 0.4 0.4 {}
T {phase 1 gate} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=1 pulls N1 up 1.2 ns after CLK falls at ss_cold, so P1 and P1B open first} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VDD}
T {W=1 holds N1 high after CLK rises until phase 2 is fully open} 70 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=N1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {W=1 in a stack of two pulls N1 down in 0.6 ns at ss_cold when G2 rises} 70 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=X1}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
T {W=1 as the upper device of the stack} 70 470 0 0 0.2 0.2 {}
T {P1 and P1B} 1060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 1120 30 0 0 {name=l19 lab=P1}
C {lab_pin.sym} 1120 0 0 0 {name=l20 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 1170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l21 lab=P1}
C {lab_pin.sym} 1080 160 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 1120 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1120 160 0 0 {name=l24 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 1170 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M7 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 1120 430 0 0 {name=l27 lab=A1}
C {lab_pin.sym} 1120 400 0 0 {name=l28 lab=VDD}
T {W=1.3 keeps the 2.6 ratio of the drivers, so both see one threshold} 1170 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l29 lab=A1}
C {lab_pin.sym} 1080 560 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 1120 590 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 560 0 0 {name=l32 lab=VSS}
T {W=0.5 drives one driver gate, the complement lags by 0.5 ns at most} 1170 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 800 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 1120 830 0 0 {name=l35 lab=P1B}
C {lab_pin.sym} 1120 800 0 0 {name=l36 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 1170 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 930 0 0 {name=l37 lab=P1B}
C {lab_pin.sym} 1080 960 0 0 {name=l38 lab=A1}
C {lab_pin.sym} 1120 990 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 960 0 0 {name=l40 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 1170 950 0 0 0.2 0.2 {}
T {P1DB delay} 2160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R1 W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l41 lab=N1}
C {lab_pin.sym} 2200 30 0 0 {name=l42 lab=R1}
C {lab_pin.sym} 2180 0 0 0 {name=l43 lab=VSS}
T {L=170 (171k) with 81 fF gives the 10 ns advance of P1 over P1D at tt} 2270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 160 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 130 0 0 {name=l44 lab=R1}
C {lab_pin.sym} 2200 190 0 0 {name=l45 lab=VSS}
T {6x6 (76 fF) keeps the switched capacitance small, R sets the delay} 2270 150 0 0 0.2 0.2 {}
C {capa.sym} 2200 320 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2200 290 0 0 {name=l46 lab=R1}
C {lab_pin.sym} 2200 350 0 0 {name=l47 lab=VSS}
T {resistor end, cap plate and inverter gate wiring, estimated 5 fF} 2270 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 560 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2180 560 0 0 {name=l49 lab=R1}
C {lab_pin.sym} 2220 590 0 0 {name=l50 lab=D1}
C {lab_pin.sym} 2220 560 0 0 {name=l51 lab=VDD}
T {L=0.5 limits crowbar current on the slow RC edge} 2270 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 0 {name=l52 lab=D1}
C {lab_pin.sym} 2180 720 0 0 {name=l53 lab=R1}
C {lab_pin.sym} 2220 750 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2220 720 0 0 {name=l55 lab=VSS}
T {L=0.5 limits crowbar current, W=0.42 is the minimum} 2270 710 0 0 0.2 0.2 {}
T {P1DB and P1D} 3260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l57 lab=D1}
C {lab_pin.sym} 3320 30 0 0 {name=l58 lab=P1DB}
C {lab_pin.sym} 3320 0 0 0 {name=l59 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 3370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 160 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 130 0 0 {name=l60 lab=P1DB}
C {lab_pin.sym} 3280 160 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 3320 190 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 3320 160 0 0 {name=l63 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 3370 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=M15 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 3280 400 0 0 {name=l65 lab=D1}
C {lab_pin.sym} 3320 430 0 0 {name=l66 lab=E1}
C {lab_pin.sym} 3320 400 0 0 {name=l67 lab=VDD}
T {W=1.3 keeps the 2.6 ratio of the drivers, so both see one threshold} 3370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 560 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 530 0 0 {name=l68 lab=E1}
C {lab_pin.sym} 3280 560 0 0 {name=l69 lab=D1}
C {lab_pin.sym} 3320 590 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 3320 560 0 0 {name=l71 lab=VSS}
T {W=0.5 drives one driver gate, the complement lags by 0.5 ns at most} 3370 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 800 0 0 {name=M17 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 770 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 3280 800 0 0 {name=l73 lab=E1}
C {lab_pin.sym} 3320 830 0 0 {name=l74 lab=P1D}
C {lab_pin.sym} 3320 800 0 0 {name=l75 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 3370 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 960 0 0 {name=M18 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 930 0 0 {name=l76 lab=P1D}
C {lab_pin.sym} 3280 960 0 0 {name=l77 lab=E1}
C {lab_pin.sym} 3320 990 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 3320 960 0 0 {name=l79 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 3370 950 0 0 0.2 0.2 {}
T {non-overlap delay} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=R2 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 0 {name=l80 lab=P1DB}
C {lab_pin.sym} 4400 30 0 0 {name=l81 lab=F1}
C {lab_pin.sym} 4380 0 0 0 {name=l82 lab=VSS}
T {L=330 (332k) with 81 fF sets the 18.6 ns gap from P1D to P2 at tt} 4470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 160 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 130 0 0 {name=l83 lab=F1}
C {lab_pin.sym} 4400 190 0 0 {name=l84 lab=VSS}
T {6x6 (76 fF) keeps the switched capacitance small, R sets the delay} 4470 150 0 0 0.2 0.2 {}
C {capa.sym} 4400 320 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 4400 290 0 0 {name=l85 lab=F1}
C {lab_pin.sym} 4400 350 0 0 {name=l86 lab=VSS}
T {resistor end, cap plate and inverter gate wiring, estimated 5 fF} 4470 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 560 0 0 {name=M19 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 530 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 4380 560 0 0 {name=l88 lab=F1}
C {lab_pin.sym} 4420 590 0 0 {name=l89 lab=G1}
C {lab_pin.sym} 4420 560 0 0 {name=l90 lab=VDD}
T {L=0.5 limits crowbar current on the slow RC edge} 4470 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 720 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 690 0 0 {name=l91 lab=G1}
C {lab_pin.sym} 4380 720 0 0 {name=l92 lab=F1}
C {lab_pin.sym} 4420 750 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 4420 720 0 0 {name=l94 lab=VSS}
T {L=0.5 limits crowbar current, W=0.42 is the minimum} 4470 710 0 0 0.2 0.2 {}
T {phase 2 gate} -40 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=CLK}
C {lab_pin.sym} 20 1630 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 20 1600 0 0 {name=l98 lab=VDD}
T {W=2 in a series pair pulls N2 up in 1.0 ns at ss_cold, like the NAND} 70 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l99 lab=X2}
C {lab_pin.sym} -20 1760 0 0 {name=l100 lab=G1}
C {lab_pin.sym} 20 1790 0 0 {name=l101 lab=N2}
C {lab_pin.sym} 20 1760 0 0 {name=l102 lab=VDD}
T {W=2 as the CLK device, G1 falling closes phase 2 after the gap} 70 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l103 lab=N2}
C {lab_pin.sym} -20 1920 0 0 {name=l104 lab=G1}
C {lab_pin.sym} 20 1950 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l106 lab=VSS}
T {W=0.5 holds N2 low after CLK falls until phase 1 is fully open} 70 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l107 lab=N2}
C {lab_pin.sym} -20 2080 0 0 {name=l108 lab=CLK}
C {lab_pin.sym} 20 2110 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l110 lab=VSS}
T {W=0.5 pulls N2 down when CLK rises, so P2B and P2 open first} 70 2070 0 0 0.2 0.2 {}
T {P2B and P2} 1060 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1080 1600 0 0 {name=l112 lab=N2}
C {lab_pin.sym} 1120 1630 0 0 {name=l113 lab=P2B}
C {lab_pin.sym} 1120 1600 0 0 {name=l114 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 1170 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1760 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1730 0 0 {name=l115 lab=P2B}
C {lab_pin.sym} 1080 1760 0 0 {name=l116 lab=N2}
C {lab_pin.sym} 1120 1790 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1120 1760 0 0 {name=l118 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 1170 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2000 0 0 {name=M27 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1080 2000 0 0 {name=l120 lab=N2}
C {lab_pin.sym} 1120 2030 0 0 {name=l121 lab=A2}
C {lab_pin.sym} 1120 2000 0 0 {name=l122 lab=VDD}
T {W=1.3 keeps the 2.6 ratio of the drivers, so both see one threshold} 1170 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2160 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2130 0 0 {name=l123 lab=A2}
C {lab_pin.sym} 1080 2160 0 0 {name=l124 lab=N2}
C {lab_pin.sym} 1120 2190 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1120 2160 0 0 {name=l126 lab=VSS}
T {W=0.5 drives one driver gate, the complement lags by 0.5 ns at most} 1170 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2400 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1080 2400 0 0 {name=l128 lab=A2}
C {lab_pin.sym} 1120 2430 0 0 {name=l129 lab=P2}
C {lab_pin.sym} 1120 2400 0 0 {name=l130 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 1170 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2560 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2530 0 0 {name=l131 lab=P2}
C {lab_pin.sym} 1080 2560 0 0 {name=l132 lab=A2}
C {lab_pin.sym} 1120 2590 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1120 2560 0 0 {name=l134 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 1170 2550 0 0 0.2 0.2 {}
T {P2D delay} 2160 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1600 0 0 {name=R3 W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l135 lab=N2}
C {lab_pin.sym} 2200 1630 0 0 {name=l136 lab=R2}
C {lab_pin.sym} 2180 1600 0 0 {name=l137 lab=VSS}
T {L=105 (106k) gives 11 ns advance at tt, less R as the falling edge meets 0.41 VDD later} 2270 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1760 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1730 0 0 {name=l138 lab=R2}
C {lab_pin.sym} 2200 1790 0 0 {name=l139 lab=VSS}
T {6x6 (76 fF) keeps the switched capacitance small, R sets the delay} 2270 1750 0 0 0.2 0.2 {}
C {capa.sym} 2200 1920 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2200 1890 0 0 {name=l140 lab=R2}
C {lab_pin.sym} 2200 1950 0 0 {name=l141 lab=VSS}
T {resistor end, cap plate and inverter gate wiring, estimated 5 fF} 2270 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2160 0 0 {name=M31 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2130 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2180 2160 0 0 {name=l143 lab=R2}
C {lab_pin.sym} 2220 2190 0 0 {name=l144 lab=D2}
C {lab_pin.sym} 2220 2160 0 0 {name=l145 lab=VDD}
T {L=0.5 limits crowbar current on the slow RC edge} 2270 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2320 0 0 {name=M32 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2290 0 0 {name=l146 lab=D2}
C {lab_pin.sym} 2180 2320 0 0 {name=l147 lab=R2}
C {lab_pin.sym} 2220 2350 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2220 2320 0 0 {name=l149 lab=VSS}
T {L=0.5 limits crowbar current, W=0.42 is the minimum} 2270 2310 0 0 0.2 0.2 {}
T {P2D and P2DB} 3260 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1600 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 3280 1600 0 0 {name=l151 lab=D2}
C {lab_pin.sym} 3320 1630 0 0 {name=l152 lab=P2D}
C {lab_pin.sym} 3320 1600 0 0 {name=l153 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 3370 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1760 0 0 {name=M34 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1730 0 0 {name=l154 lab=P2D}
C {lab_pin.sym} 3280 1760 0 0 {name=l155 lab=D2}
C {lab_pin.sym} 3320 1790 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 3320 1760 0 0 {name=l157 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 3370 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2000 0 0 {name=M35 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1970 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 3280 2000 0 0 {name=l159 lab=D2}
C {lab_pin.sym} 3320 2030 0 0 {name=l160 lab=E2}
C {lab_pin.sym} 3320 2000 0 0 {name=l161 lab=VDD}
T {W=1.3 keeps the 2.6 ratio of the drivers, so both see one threshold} 3370 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2160 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2130 0 0 {name=l162 lab=E2}
C {lab_pin.sym} 3280 2160 0 0 {name=l163 lab=D2}
C {lab_pin.sym} 3320 2190 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 3320 2160 0 0 {name=l165 lab=VSS}
T {W=0.5 drives one driver gate, the complement lags by 0.5 ns at most} 3370 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2400 0 0 {name=M37 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2370 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 3280 2400 0 0 {name=l167 lab=E2}
C {lab_pin.sym} 3320 2430 0 0 {name=l168 lab=P2DB}
C {lab_pin.sym} 3320 2400 0 0 {name=l169 lab=VDD}
T {W=4 charges 0.3 pF in 1.4 ns at ss_cold, 2.7x NMOS for similar edges} 3370 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2560 0 0 {name=M38 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2530 0 0 {name=l170 lab=P2DB}
C {lab_pin.sym} 3280 2560 0 0 {name=l171 lab=E2}
C {lab_pin.sym} 3320 2590 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 3320 2560 0 0 {name=l173 lab=VSS}
T {W=1.5 discharges 0.3 pF in 1.0 ns at ss_cold} 3370 2550 0 0 0.2 0.2 {}
T {non-overlap delay} 4360 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4400 1600 0 0 {name=R4 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 1570 0 0 {name=l174 lab=P2D}
C {lab_pin.sym} 4400 1630 0 0 {name=l175 lab=F2}
C {lab_pin.sym} 4380 1600 0 0 {name=l176 lab=VSS}
T {L=205 (206k) sets the 18.6 ns gap at tt, less R as the falling edge meets 0.41 VDD later} 4470 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1760 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 1730 0 0 {name=l177 lab=F2}
C {lab_pin.sym} 4400 1790 0 0 {name=l178 lab=VSS}
T {6x6 (76 fF) keeps the switched capacitance small, R sets the delay} 4470 1750 0 0 0.2 0.2 {}
C {capa.sym} 4400 1920 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 4400 1890 0 0 {name=l179 lab=F2}
C {lab_pin.sym} 4400 1950 0 0 {name=l180 lab=VSS}
T {resistor end, cap plate and inverter gate wiring, estimated 5 fF} 4470 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 2160 0 0 {name=M39 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2130 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 4380 2160 0 0 {name=l182 lab=F2}
C {lab_pin.sym} 4420 2190 0 0 {name=l183 lab=G2}
C {lab_pin.sym} 4420 2160 0 0 {name=l184 lab=VDD}
T {L=0.5 limits crowbar current on the slow RC edge} 4470 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2320 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2290 0 0 {name=l185 lab=G2}
C {lab_pin.sym} 4380 2320 0 0 {name=l186 lab=F2}
C {lab_pin.sym} 4420 2350 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 4420 2320 0 0 {name=l188 lab=VSS}
T {L=0.5 limits crowbar current, W=0.42 is the minimum} 4470 2310 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 120 0 0 {name=p4 lab=P1}
C {opin.sym} -600 160 0 0 {name=p5 lab=P1B}
C {opin.sym} -600 200 0 0 {name=p6 lab=P1D}
C {opin.sym} -600 240 0 0 {name=p7 lab=P1DB}
C {opin.sym} -600 280 0 0 {name=p8 lab=P2}
C {opin.sym} -600 320 0 0 {name=p9 lab=P2B}
C {opin.sym} -600 360 0 0 {name=p10 lab=P2D}
C {opin.sym} -600 400 0 0 {name=p11 lab=P2DB}
