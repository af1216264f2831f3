v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with static start-up} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -440 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 -410 0 0 {name=p4 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 W=7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=NG}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {equal to MP2 so that MN1 carries the core current} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP2 W=7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 820 -370 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 820 -400 0 0 {name=l8 lab=VDD}
T {diode W=7 L=4 at 1.5 uA defines VBP for the OTA loads} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {W/L=2.5 puts the pair near weak inversion, wider gave no less corner spread} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=80 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {eight fingers of MN1 give K=8 and a drop of about 75 mV on R1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 300 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 820 330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 800 300 0 0 {name=l19 lab=VSS}
T {L=50 (about 51 kOhm) sets the core current to 1.5 uA at tt} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP3 W=7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1620 -370 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1620 -400 0 0 {name=l23 lab=VDD}
T {copy of MP2 feeds 1.5 uA to the VBN diode} 1660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 1620 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l27 lab=VSS}
T {diode W=2 L=4 at 1.5 uA defines VBN for the OTA tails} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MP4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2420 -370 0 0 {name=l30 lab=PU}
C {lab_pin.sym} 2420 -400 0 0 {name=l31 lab=VDD}
T {with MP5 a weak pull-up of about 0.27 uA at tt, the detector threshold} 2460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l32 lab=PU}
C {lab_pin.sym} 2380 -200 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2420 -170 0 0 {name=l34 lab=DET}
C {lab_pin.sym} 2420 -200 0 0 {name=l35 lab=VDD}
T {second half of the pull-up, two in series because L=40 has no model} 2460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l36 lab=DET}
C {lab_pin.sym} 2380 0 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 2420 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l39 lab=VSS}
T {copy of MN3 pulls DET low once VBN carries about 18 % of its current} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M_start W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 3180 0 0 0 {name=l41 lab=DET}
C {lab_pin.sym} 3220 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l43 lab=VSS}
T {minimum width and short, sinks tens of uA from VBP while DET is high} 3260 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 1600 270 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 1600 330 0 0 {name=l45 lab=VSS}
T {VBN route to both OTA tails, about 300 um} 1640 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 300 0 0 {name=Cw2 value=30f}
C {lab_pin.sym} 2400 270 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 2400 330 0 0 {name=l47 lab=VSS}
T {VBP route to both CMFB references, about 300 um} 2440 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 0 270 0 0 {name=l48 lab=NG}
C {lab_pin.sym} 0 330 0 0 {name=l49 lab=VSS}
T {NG inside the core, about 50 um} 40 340 0 0 0.2 0.2 {}
