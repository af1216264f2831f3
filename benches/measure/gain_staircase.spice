* Gain staircase of an OTA from a DC sweep
* Included inside a .control block after a dc sweep of the differential input
* vid that leaves the differential output vector vod. It prints the incremental
* gain at zero output (gain_db), the secant gain from zero output to each level
* of +-50 to +-300 mV a side (stair_p050 ... stair_m300), and the flatness,
* the largest abs(1/A(v) - 1/A(0)) over those levels.

* Find the zero-output point and the gain there
let slope = deriv(vod)
meas dc offset_v when vod=0
meas dc gain0 find slope when vod=0
let gain_db = db(gain0)
print offset_v gain_db

* Step to each level on both sides. A level that the sweep does not reach
* keeps its input at 1e6 and withholds the flatness.
let flatness = 0
let reached = 1
foreach level 050 100 150 200 250 300
  let target = 2e-3 * $level
  let input_p = 1e6
  let input_m = 1e6
  meas dc input_p when vod=$&target
  let target = -target
  meas dc input_m when vod=$&target
  let stair_p$level = 2e-3 * $level / (input_p - offset_v)
  let stair_m$level = 2e-3 * $level / (offset_v - input_m)
  print stair_p$level stair_m$level
  if input_p > 1e5
    let reached = 0
  end
  if input_m > 1e5
    let reached = 0
  end
  let error_p = abs(1 / stair_p$level - 1 / gain0)
  let error_m = abs(1 / stair_m$level - 1 / gain0)
  if error_p > flatness
    let flatness = error_p
  end
  if error_m > flatness
    let flatness = error_m
  end
end
if reached > 0
  print flatness
else
  echo "Error: the sweep does not reach every level of the gain staircase"
end
