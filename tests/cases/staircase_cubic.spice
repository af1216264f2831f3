Known-answer gain staircase
* The output is g(u) = 150 u + 2000 u^2 - 4e5 u^3 with u = vid - 0.5 mV. Its
* gain at zero output is 150. The secant gain at -300 mV a side is 132.798 and
* at +300 mV 151.652, so the flatness is 1/132.798 - 1/150 = 0.000864, from the
* negative side.
.param b=2000
vid vid 0 0
bout out 0 v = 150 * (v(vid) - 0.5m) + b * (v(vid) - 0.5m)^2 - 4e5 * (v(vid) - 0.5m)^3
rout out 0 1k
.control
dc vid -8m 8m 0.02m
let vod = v(out)
let swing = 0.3
.include ../../benches/measure/gain_staircase.spice
.endc
.end
