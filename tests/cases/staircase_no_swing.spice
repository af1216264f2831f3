Gain staircase with no swing given, which must fail
.param b=2000
vid vid 0 0
bout out 0 v = 150 * (v(vid) - 0.5m) + b * (v(vid) - 0.5m)^2 - 4e5 * (v(vid) - 0.5m)^3
rout out 0 1k
.control
dc vid -8m 8m 0.02m
let vod = v(out)
.include ../../benches/measure/gain_staircase.spice
.endc
.end
