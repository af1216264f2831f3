kaycapsigma gain staircases of both OTAs
.include @HEADER@
.include @NETLIST@
.include @DIR@/ota.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.param offset1=0 offset2=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep each OTA's differential input finely about zero and coarsely to
* either rail
dc vid1 -10m 10m 0.1m
let vod1 = v(v1p) - v(v1n)
wrdata @DIR@/dc1_fine.txt vod1
dc vid1 -300m 300m 2m
let vod1 = v(v1p) - v(v1n)
wrdata @DIR@/dc1_wide.txt vod1
dc vid2 -10m 10m 0.1m
let vod2 = v(v2p) - v(v2n)
wrdata @DIR@/dc2_fine.txt vod2
dc vid2 -300m 300m 2m
let vod2 = v(v2p) - v(v2n)
wrdata @DIR@/dc2_wide.txt vod2
.endc
.end
