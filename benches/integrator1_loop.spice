kaycapsigma first integrator loop gain in its own fixture
.include loop_fixture.spice

* No bit-stream driver in this fixture, so give the tester input a DC path
rbs_hold bs 0 1meg

* Bias and the first integrator in the integrating phase, with its drains and
* plates and its sense node and load gates brought out to the breaks
xbias vdd 0 vbn vbp bias
xint1 vdd 0 xp xn dp dn dm_y_p dm_y_n vcm vbn vbp p1 p1b p2 p2b dm_x_p dm_x_n cm_x cm_y integrator1

* Phases through 100 Ohm, held in phase 2
vp1 p1_source 0 0
rp1 p1_source p1 100
vp1b p1b_source 0 {vdd}
rp1b p1b_source p1b 100
vp2 p2_source 0 {vdd}
rp2 p2_source p2 100
vp2b p2b_source 0 0
rp2b p2b_source p2b 100

* Sampler gates in phase 2, with the bit high and TPOL low; test_level selects TEST
vdelayed_p2 p2d 0 {vdd}
vdelayed_p2b p2db 0 0
vdelayed_p1b p1db 0 {vdd}
vbit bit 0 {vdd}
vbitb bitb 0 0
vtest_b testb 0 {vdd*(1-test_level)}
vtest_i testi 0 {vdd*test_level}
vsel_a ta 0 {vdd*test_level}
vsel_ab tab 0 {vdd*(1-test_level)}
vsel_b tb 0 0
vsel_bb tbb 0 {vdd}

* Route from the sampler to the top plates, about 600 um, with the top level's
* estimate of its DP to XP coupling
cwire_xp xp 0 60f
cwire_xn xn 0 60f
cwire_dp_xp dp xp 1.5f
cwire_dn_xn dn xn 1.5f

* Common-mode plates, 2 pF a side, their bottom plate to VREFN for the transfer
xccm_p xp ccmb sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
xccm_n xn ccmb sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
xccm_up ccmb p1db vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xccm_down ccmb p2d vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* Sense-pin isolation, on outside TEST
xiso_pn snp testb xp 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xiso_pp snp testi xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xiso_nn snn testb xn 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xiso_np snn testi xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* Excitation to VREFP for the transfer, cut off in TEST
xexc_up excb p2db vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xexc_test exc testi excb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* Test pair, CTA = B + 2U and CTB = B, each switched to one side
xcta0 tat tex sky130_fd_pr__cap_mim_m3_1 W=28.51 L=28.51 MF=1
xcta1 tat tex sky130_fd_pr__cap_mim_m3_1 W=13.21 L=13.21 MF=1
xcta2 tat tex sky130_fd_pr__cap_mim_m3_1 W=13.21 L=13.21 MF=1
xctb0 tbt tex sky130_fd_pr__cap_mim_m3_1 W=28.51 L=28.51 MF=1
xsel_apn tat ta xp 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_app tat tab xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_bnn tat tb xn 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_bnp tat tbb xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_bpn tbt tb xp 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_bpp tbt tbb xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_ann tbt ta xn 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xsel_anp tbt tab xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xrest_an tat testb vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xrest_ap tat testi vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xrest_bn tbt testb vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xrest_bp tbt testi vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* Test-pair drive: VREFN outside TEST, VREFP for the transfer in TEST
xtex_rest tex testb vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xtex_up txb p2db vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xtex_test tex testb txb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* Feedback plates: DP to VREFN and DN to VREFP for a one, through the DAC stacks
xdac_p1 dp p2d dpd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdac_p2 dpd bit vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdac_n1 dnb p2db vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdac_n2 dn bitb dnb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* Second integrator's sampling gates on each output, open in this phase, with
* their far side held at VCM by the gates that reset it
xnext_pn an p2d_low dm_y_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_pp an p2d_high dm_y_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_nn ap p2d_low dm_y_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_np ap p2d_high dm_y_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_an an p2d vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_ap an p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_bn ap p2d vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xnext_bp ap p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vsample_low p2d_low 0 0
vsample_high p2d_high 0 {vdd}

* DC paths across the integrating plates and a common-mode hold that puts the
* sense node where the switched-capacitor feedback keeps it, as in the modulator's
* loop bench. At 10 GOhm their poles lie near 1 Hz.
rhold_p dm_y_n xint1.sp 10G
rhold_n dm_y_p xint1.sn 10G
rhold_c cm_x hold_1 10G
ehold_1 hold_1 0 vol='v(vbp) + 0.5 * (v(dm_y_p) + v(dm_y_n)) - v(vcm)'
