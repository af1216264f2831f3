Input range with a failed point, which must fail
* As input_range_known, but the operating point of 0.5 V failed and left
* zeros.
.param vcm=0.9
.csparam vcm_level={vcm}
v1 a 0 0
.control
op
let points = 121
let vic_at = vector(points) * 0.01 + 0.3
let at_vcm = floor((vcm_level - 0.3) / 0.01 + 0.5)
let gain_at = vector(points) * 0 + 100
let margin_at = (vector(points) - 40) * 0.01
let tail_at = vector(points) * 0 + 0.35
let current_at = vector(points) * 0 + 5e-6
let gain_at[20] = 0
let margin_at[20] = 0
let tail_at[20] = 0
let current_at[20] = 0
.include ../../benches/measure/input_range.spice
.endc
.end
