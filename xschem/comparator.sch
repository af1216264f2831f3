v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a NAND SR latch that takes the decision only while CLK and CLKDB are high} -600 -1000 0 0 0.5 0.5 {}
T {A decision that comes after CLKDB falls is lost: the bit keeps the previous cycle's value for the whole cycle, so the DAC and the bit stream repeat the last decision and the loop must work the error off in later cycles} -600 -940 0 0 0.3 0.3 {}
T {tail at minimum L, W=2 pulls TAIL down within the 5 ns clock edge, so the decision follows the edge} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 520 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l4 lab=VSS}
T {input pair, W=2 L=0.5 sets the random offset near 9 mV sigma, kickback stays near 2 mV} 210 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l5 lab=DRAINP}
C {lab_pin.sym} 230 -250 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 270 -220 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 270 -250 0 1 {name=l8 lab=VSS}
T {matches M2} 710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -250 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -280 0 1 {name=l9 lab=DRAINN}
C {lab_pin.sym} 730 -250 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 770 -220 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 770 -250 0 1 {name=l12 lab=VSS}
T {latch NMOS, minimum L for fast regeneration, W=1 keeps the SR latch a small part of the load} 210 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -500 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -530 0 1 {name=l13 lab=SETB}
C {lab_pin.sym} 230 -500 0 0 {name=l14 lab=RESETB}
C {lab_pin.sym} 270 -470 0 1 {name=l15 lab=DRAINP}
C {lab_pin.sym} 270 -500 0 1 {name=l16 lab=VSS}
T {matches M4} 710 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -500 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -530 0 1 {name=l17 lab=RESETB}
C {lab_pin.sym} 730 -500 0 0 {name=l18 lab=SETB}
C {lab_pin.sym} 770 -470 0 1 {name=l19 lab=DRAINN}
C {lab_pin.sym} 770 -500 0 1 {name=l20 lab=VSS}
T {latch PMOS, W=1 restores the losing side to VDD within a nanosecond} 210 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -750 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -780 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 230 -750 0 0 {name=l22 lab=RESETB}
C {lab_pin.sym} 270 -720 0 1 {name=l23 lab=SETB}
C {lab_pin.sym} 270 -750 0 1 {name=l24 lab=VDD}
T {matches M6} 710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -750 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -780 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 730 -750 0 0 {name=l26 lab=SETB}
C {lab_pin.sym} 770 -720 0 1 {name=l27 lab=RESETB}
C {lab_pin.sym} 770 -750 0 1 {name=l28 lab=VDD}
T {precharge, near minimum W, resets SETB in well under 1 us and loads it little} -40 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -750 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 20 -720 0 1 {name=l31 lab=SETB}
C {lab_pin.sym} 20 -750 0 1 {name=l32 lab=VDD}
T {matches M8} 960 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -750 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -750 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1020 -720 0 1 {name=l35 lab=RESETB}
C {lab_pin.sym} 1020 -750 0 1 {name=l36 lab=VDD}
T {precharge of DRAINP, near minimum W, clears the memory of the last decision} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l39 lab=DRAINP}
C {lab_pin.sym} 20 -300 0 1 {name=l40 lab=VDD}
T {matches M10} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 lab=DRAINN}
C {lab_pin.sym} 1020 -300 0 1 {name=l44 lab=VDD}
T {SR latch PMOS driven by SETB, W=0.46 keeps its load on SETB small (the memory of this latch with its enable is not measured)} 1460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -750 0 0 {name=M12 W=0.46 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -780 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 -750 0 0 {name=l46 lab=SETB}
C {lab_pin.sym} 1520 -720 0 1 {name=l47 lab=YQ}
C {lab_pin.sym} 1520 -750 0 1 {name=l48 lab=VDD}
T {matches M12 to keep the two halves alike} 1710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -750 0 0 {name=M13 W=0.46 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -780 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1730 -750 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1770 -720 0 1 {name=l51 lab=Q}
C {lab_pin.sym} 1770 -750 0 1 {name=l52 lab=VDD}
T {SR latch NMOS, QB on top, so the SETB device below always has its source at VSS} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 1480 -500 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1520 -470 0 1 {name=l55 lab=STACKQ}
C {lab_pin.sym} 1520 -500 0 1 {name=l56 lab=VSS}
T {SR latch NMOS, W=1 holds Q low firmly against the PMOS} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l57 lab=STACKQ}
C {lab_pin.sym} 1480 -250 0 0 {name=l58 lab=SETB}
C {lab_pin.sym} 1520 -220 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l60 lab=VSS}
T {matches M12} 2210 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -750 0 0 {name=M16 W=0.46 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -780 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2230 -750 0 0 {name=l62 lab=RESETB}
C {lab_pin.sym} 2270 -720 0 1 {name=l63 lab=YQB}
C {lab_pin.sym} 2270 -750 0 1 {name=l64 lab=VDD}
T {matches M13} 2460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -750 0 0 {name=M17 W=0.46 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -780 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2480 -750 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 2520 -720 0 1 {name=l67 lab=QB}
C {lab_pin.sym} 2520 -750 0 1 {name=l68 lab=VDD}
T {matches M14} 2210 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -500 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -530 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 2230 -500 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 2270 -470 0 1 {name=l71 lab=STACKQB}
C {lab_pin.sym} 2270 -500 0 1 {name=l72 lab=VSS}
T {matches M15} 2210 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -250 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -280 0 1 {name=l73 lab=STACKQB}
C {lab_pin.sym} 2230 -250 0 0 {name=l74 lab=RESETB}
C {lab_pin.sym} 2270 -220 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2270 -250 0 1 {name=l76 lab=VSS}
T {buffer PMOS, W=2 drives 100 fF in about 1 ns at ss_cold} 2960 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -750 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -780 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2980 -750 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 3020 -720 0 1 {name=l79 lab=BIT}
C {lab_pin.sym} 3020 -750 0 1 {name=l80 lab=VDD}
T {buffer NMOS, W=1 for a falling edge as fast as the rising one} 2960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -500 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l81 lab=BIT}
C {lab_pin.sym} 2980 -500 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 3020 -470 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3020 -500 0 1 {name=l84 lab=VSS}
T {matches M20 so Q and QB carry equal loads} 3460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -750 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -780 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3480 -750 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 3520 -720 0 1 {name=l87 lab=BITB}
C {lab_pin.sym} 3520 -750 0 1 {name=l88 lab=VDD}
T {matches M21} 3460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -530 0 1 {name=l89 lab=BITB}
C {lab_pin.sym} 3480 -500 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 3520 -470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3520 -500 0 1 {name=l92 lab=VSS}
T {estimate 2 fF, SETB route to the SR latch} 1270 -60 0 0 0.2 0.2 {}
C {capa.sym} 1250 -50 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 1250 -80 0 0 {name=l93 lab=SETB}
C {lab_pin.sym} 1250 -20 0 0 {name=l94 lab=VSS}
T {estimate 2 fF, RESETB route to the SR latch} 2020 -60 0 0 0.2 0.2 {}
C {capa.sym} 2000 -50 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 2000 -80 0 0 {name=l95 lab=RESETB}
C {lab_pin.sym} 2000 -20 0 0 {name=l96 lab=VSS}
C {iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -640 0 0 {name=p5 lab=CLK}
C {opin.sym} -500 -600 0 0 {name=p6 lab=BIT}
C {opin.sym} -500 -560 0 0 {name=p7 lab=BITB}
T {enable PMOS in series with M12, W=0.92, twice M12, to offset the stack of two} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M24 W=0.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l98 lab=YQ}
C {lab_pin.sym} 1480 300 0 0 {name=l99 lab=ENB}
C {lab_pin.sym} 1520 330 0 1 {name=l100 lab=Q}
C {lab_pin.sym} 1520 300 0 1 {name=l101 lab=VDD}
T {enable NMOS beside M15, W=1 like M15: with ENB high Q follows QB alone and SETB is ignored} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l102 lab=STACKQ}
C {lab_pin.sym} 1480 550 0 0 {name=l103 lab=ENB}
C {lab_pin.sym} 1520 580 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1520 550 0 1 {name=l105 lab=VSS}
T {matches M24} 2210 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 300 0 0 {name=M26 W=0.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 1 {name=l106 lab=YQB}
C {lab_pin.sym} 2230 300 0 0 {name=l107 lab=ENB}
C {lab_pin.sym} 2270 330 0 1 {name=l108 lab=QB}
C {lab_pin.sym} 2270 300 0 1 {name=l109 lab=VDD}
T {matches M25} 2210 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 550 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 520 0 1 {name=l110 lab=STACKQB}
C {lab_pin.sym} 2230 550 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 2270 580 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2270 550 0 1 {name=l113 lab=VSS}
T {enable NAND of CLK and CLKDB, minimum W: it drives four gates, about 6 fF} 2960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l115 lab=CLK}
C {lab_pin.sym} 3020 330 0 1 {name=l116 lab=ENB}
C {lab_pin.sym} 3020 300 0 1 {name=l117 lab=VDD}
T {matches M28} 3460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3480 300 0 0 {name=l119 lab=CLKDB}
C {lab_pin.sym} 3520 330 0 1 {name=l120 lab=ENB}
C {lab_pin.sym} 3520 300 0 1 {name=l121 lab=VDD}
T {enable NAND NMOS, twice M28 for the stack of two} 2960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l122 lab=ENB}
C {lab_pin.sym} 2980 550 0 0 {name=l123 lab=CLK}
C {lab_pin.sym} 3020 580 0 1 {name=l124 lab=NX}
C {lab_pin.sym} 3020 550 0 1 {name=l125 lab=VSS}
T {matches M30} 3460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 550 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 520 0 1 {name=l126 lab=NX}
C {lab_pin.sym} 3480 550 0 0 {name=l127 lab=CLKDB}
C {lab_pin.sym} 3520 580 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 3520 550 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 1250 330 0 0 {name=l131 lab=VSS}
T {3x3 um MIM, 20 fF on Q: without it the latch jumped state at the fall of P1 in simulation} 1270 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l132 lab=QB}
C {lab_pin.sym} 2000 330 0 0 {name=l133 lab=VSS}
T {matches C1} 2020 350 0 0 0.2 0.2 {}
C {ipin.sym} -500 -620 0 0 {name=p8 lab=CLKDB}
