kaycapsigma comparator offset
.include supplies.spice

* Strobe every 100 ns with ideal phases
* P1 rises 6 ns into each period and P1DB falls 15 ns later, closing the SR
* latch's window as the clock generator does. The offset is a property of the
* StrongARM and its source, so the faster clock only shortens the run.
.param period=100n ramp_cycles=180 span=90m
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 44n {period})
vp1db p1db 0 pulse({vdd} 0 20n 1n 1n 40n {period})

* Ramp the differential input up and back down
* It runs from -span/2 to +span/2 over ramp_cycles strobes and back, 0.5 mV a
* strobe, about the common mode of v2 in the loop.
vinp source_p 0 pwl(0 {vcm-span/4} {ramp_cycles*period} {vcm+span/4} {2*ramp_cycles*period} {vcm-span/4})
vinn source_n 0 pwl(0 {vcm+span/4} {ramp_cycles*period} {vcm-span/4} {2*ramp_cycles*period} {vcm+span/4})

* Source impedance of the second integrator's output, as in the comparator bench
rsource_p source_p inp 35k
csource_p inp 0 0.79p
rsource_n source_n inn 35k
csource_n inn 0 0.79p

xcomp vdd 0 inp inn p1 bit bitb p1db comparator

* Load the bit as the DAC decode and the bit-stream buffer do
cbit bit 0 50f
cbitb bitb 0 50f

* Tighten the tolerance, as the comparator bench does, so that nodes near
* 0.9 V converge well below the 0.5 mV step.
.option reltol=1e-5

.save v(bit) v(source_p) v(source_n)
.tran 0.1n {2*ramp_cycles*period} 0 1n

* Read the input at the first one on the way up and the first zero on the way down
* The source moves 0.005 mV in the nanosecond from the strobe to the bit, and
* its lag through 35 kOhm and 0.79 pF is the same on both ramps, so the mean of
* the two trip points is the offset and their difference the hysteresis.
* The offset is the datasheet's. The loop benches judge each run's decisions
* against that run's own threshold, so they do not use it.
.meas tran trip_up_mv find par('(v(source_p)-v(source_n))*1000') when v(bit)={vdd/2} rise=1 td={10*period}
.meas tran trip_down_mv find par('(v(source_p)-v(source_n))*1000') when v(bit)={vdd/2} fall=1 td={ramp_cycles*period}
.meas tran offset_mv param='(trip_up_mv + trip_down_mv)/2'
.meas tran hysteresis_mv param='trip_up_mv - trip_down_mv'
.end
