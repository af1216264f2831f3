* Settling of the bias currents after a supply ramp
* Included inside a .control block after the transient. The deck gives the
* currents as vectors itail and iload, the floors under which a current counts
* as never started as tail_floor and load_floor, and the ramp end and the run
* end as tramp and tstop.

* Check that both currents are there, since a failed let keeps the old value
let given = 0
let given = length(itail) * length(iload)

* Take the final values at the end of the window
let last = length(itail) - 1
let tail_final = itail[last]
let load_final = iload[last]
let final_ua = tail_final * 1e6
print final_ua

* Measure each settling time against the 2 % band
* The band distance starts positive and ends negative, so its last crossing exists
* whenever the current has started. A current under its floor never started and
* is given the whole window.
let window = tstop - tramp
let tail_settle = window
let load_settle = window
if tail_final > tail_floor
  let tail_band = abs(itail - tail_final) - 0.02 * tail_final
  meas tran tail_enter when tail_band=0 cross=last
  let tail_settle = tail_enter - tramp
end
if load_final > load_floor
  let load_band = abs(iload - load_final) - 0.02 * load_final
  meas tran load_enter when load_band=0 cross=last
  let load_settle = load_enter - tramp
end

* Report the later of the two, counted from the end of the ramp
* A current that is already in its band when the ramp ends counts as zero.
let settle_us = tail_settle * 1e6
if load_settle > tail_settle
  let settle_us = load_settle * 1e6
end
if settle_us < 0
  let settle_us = 0
end
if given > 0
  print settle_us
else
  echo "Error: the settling measure needs both itail and iload"
end
