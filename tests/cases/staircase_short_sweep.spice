Gain staircase from a sweep too short to reach the levels, which must fail
.param b=2000
vid vid 0 0
bout out 0 v = 150 * (v(vid) - 0.5m) + b * (v(vid) - 0.5m)^2 - 4e5 * (v(vid) - 0.5m)^3
rout out 0 1k
.control
dc vid -1m 1m 0.02m
let vod = v(out)
let swing = 0.3
.include ../../benches/measure/gain_staircase.spice
.endc
.end
