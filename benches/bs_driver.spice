kaycapsigma bit-stream driver with and without junction areas

* The kit's buf_2 netlist has no junction areas. The copy below has the same
* devices with areas for a 0.29 um diffusion beside each gate.
.subckt bs_driver_areas A VGND VNB VPB VPWR X
xout_n1 X inner VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xin_p inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xout_n2 VGND inner X VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_p1 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p2 VPWR inner X VPB sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n inner A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Both drivers from one bit at half the clock rate into the tester's 5 pF
vsupply vdd 0 {vdd}
vkit vdd kit_supply 0
vareas vdd areas_supply 0
vbit bit 0 pulse(0 {vdd} 100n 1n 1n {1/fclk-1n} {2/fclk})
xkit bit 0 0 kit_supply kit_supply bs_kit sky130_fd_sc_hd__buf_2
xareas bit 0 0 areas_supply areas_supply bs_areas bs_driver_areas
ckit bs_kit 0 5p
careas bs_areas 0 5p

.tran 0.1n {100n+2/fclk}
.meas tran charge_kit integ i(vkit) from=100n to={100n+2/fclk}
.meas tran charge_areas integ i(vareas) from=100n to={100n+2/fclk}
.meas tran rise_kit trig v(bit) val={vdd/2} rise=1 targ v(bs_kit) val={vdd/2} rise=1
.meas tran rise_areas trig v(bit) val={vdd/2} rise=1 targ v(bs_areas) val={vdd/2} rise=1
.meas tran fall_kit trig v(bit) val={vdd/2} fall=1 targ v(bs_kit) val={vdd/2} fall=1
.meas tran fall_areas trig v(bit) val={vdd/2} fall=1 targ v(bs_areas) val={vdd/2} fall=1
.meas tran charge_change param='charge_areas / charge_kit - 1'
.meas tran rise_change_ns param='(rise_areas - rise_kit) * 1e9'
.meas tran fall_change_ns param='(fall_areas - fall_kit) * 1e9'
.end
