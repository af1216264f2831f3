Known-answer gain staircase over a wider swing
* The output is g(u) = 150 u + 2000 u^2 - 4e5 u^3 with u = vid - 0.5 mV. Its
* gain at zero output is 150. Over a swing of 400 mV a side the secant gain at
* -400 mV is 118.096 and at +400 mV 149.226, so the flatness is
* 1/118.096 - 1/150 = 0.001801, from the negative side. The sweep starts at
* -9 mV, where the output still falls monotonically.
.param b=2000
vid vid 0 0
bout out 0 v = 150 * (v(vid) - 0.5m) + b * (v(vid) - 0.5m)^2 - 4e5 * (v(vid) - 0.5m)^3
rout out 0 1k
.control
dc vid -9m 12m 0.02m
let vod = v(out)
let swing = 0.4
.include ../../benches/measure/gain_staircase.spice
.endc
.end
