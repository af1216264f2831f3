kaycapsigma input-referred noise of both OTAs
.include @HEADER@
.include @NETLIST@
.include @DIR@/ota.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.param offset1=@OFFSET1@ offset2=@OFFSET2@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Refer each OTA's output noise to its differential input at zero output
noise v(v1p, v1n) vid1 dec 10 1 10meg
setplot noise1
wrdata @DIR@/noise1.txt inoise_spectrum
noise v(v2p, v2n) vid2 dec 10 1 10meg
setplot noise3
wrdata @DIR@/noise2.txt inoise_spectrum
.endc
.end
