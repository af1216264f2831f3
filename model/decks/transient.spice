kaycapsigma transient of both integrators with their board
.include @HEADER@
.include @NETLIST@
.include @DIR@/board.spice
.include @DIR@/@CLOCKS@
.param dcap=@DCAP@ test_level=0 tpol_level=0 bit_level=@BIT@
.options method=trap reltol=@RELTOL@ klu

* Join each OTA's drains to its plates
vjoin1p v1p x1p 0
vjoin1n v1n x1n 0
vjoin2p v2p x2p 0
vjoin2n v2n x2n 0

* Start the load gates at their level in the integrating-phase operating
* point of the loop run. Only junction leakage holds them at DC, which would
* leave both OTAs cut off at the start.
.ic v(lg1)=@LG1@ v(lg2)=@LG2@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @MAXSTEP@
let vod1 = v(v1p) - v(v1n)
let vod2 = v(v2p) - v(v2n)
wrdata @DIR@/@OUT@ vod1 vod2
.endc
.end
