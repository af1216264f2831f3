* Gain staircase of an OTA from a DC sweep
* Included inside a .control block after a dc sweep of the differential input
* vid that leaves the differential output vector vod, with the largest level a
* side given as the vector swing (V). It prints the incremental gain at zero
* output (gain_db), the secant gain from zero output to each of six equal
* levels a side up to the swing on both sides (stair_p1 ... stair_p6 and
* stair_m1 ... stair_m6), and the flatness, the largest abs(1/A(v) - 1/A(0))
* over those levels.

* Check that the swing is given, since a failed let keeps the old value
let given = 0
let given = length(swing)

* Find the zero-output point and the gain there
let slope = deriv(vod)
meas dc offset_v when vod=0
meas dc gain0 find slope when vod=0
let gain_db = db(gain0)
let swing_v = swing
print swing_v offset_v gain_db

* Step to each level on both sides. A level that the sweep does not reach
* keeps its input at 1e6 and withholds the flatness.
let flatness = 0
let reached = 1
foreach step 1 2 3 4 5 6
  let level = 2 * swing * $step / 6
  let target = level
  let input_p = 1e6
  let input_m = 1e6
  meas dc input_p when vod=$&target
  let target = -level
  meas dc input_m when vod=$&target
  let stair_p$step = level / (input_p - offset_v)
  let stair_m$step = level / (offset_v - input_m)
  print stair_p$step stair_m$step
  if input_p > 1e5
    let reached = 0
  end
  if input_m > 1e5
    let reached = 0
  end
  let error_p = abs(1 / stair_p$step - 1 / gain0)
  let error_m = abs(1 / stair_m$step - 1 / gain0)
  if error_p > flatness
    let flatness = error_p
  end
  if error_m > flatness
    let flatness = error_m
  end
end
if given = 0
  echo "Error: the gain staircase needs the swing a side"
else
  if reached > 0
    print flatness
  else
    echo "Error: the sweep does not reach every level of the gain staircase"
  end
end
