Known-answer input range
* 121 points from 0.3 to 1.5 V, VCM at point 60 (0.9 V). The gain is 100 up
* to 1.1 V and falls by 5 a point above it, so it is 90 at 1.12 V and 85 at
* 1.13 V, and stays at 10 from 1.28 V: the top of the range is 1.12 V. The tail's margin is 0.2 V at VCM
* and falls by 10 mV a point below it, so it is 10 mV at 0.71 V and 0 at
* 0.70 V: the bottom of the range, and of the tail's saturation, is 0.71 V.
* The tail sits at 0.35 V with 5 uA at every point.
.param vcm=0.9
.csparam vcm_level={vcm}
v1 a 0 0
.control
op
let points = 121
let vic_at = vector(points) * 0.01 + 0.3
let at_vcm = floor((vcm_level - 0.3) / 0.01 + 0.5)
let gain_at = vector(points) * 0 + 100
let k = 81
while k < points
  let gain_at[k] = 10
  if k < 98
    let gain_at[k] = 100 - 5 * (k - 80)
  end
  let k = k + 1
end
let margin_at = (vector(points) - 40) * 0.01
let tail_at = vector(points) * 0 + 0.35
let current_at = vector(points) * 0 + 5e-6
.include ../../benches/measure/input_range.spice
.endc
.end
