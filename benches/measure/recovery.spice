* Overload recovery of the ones-density
* Included inside a .control block after the transient. The deck gives fclk,
* the supply level (supply_level), the cycles run (cycles), the cycle whose
* phase 1 takes the step (step_cycle), the window (window, in cycles), the
* first cycle of the reference (reference_from) and the cycles that the start
* takes (settle). The bit of cycle k is read on BS in the middle of its phase
* 2, at (k + 0.75) / fclk, against half the supply, and v1 and v2 at the end
* of its phase 2, 3 ns before CLK rises. The reference is the density of
* cycles reference_from to the last. The recovery is the first cycle after
* the step from which every window of the run lies within one count of the
* reference, plus half a count, because a window's count is whole and the
* reference's is not: a steady run's windows lie up to 1.25 counts from
* their mean.

* Read each bit and each cycle's v1 and v2
* A reading that fails keeps the value that it starts with, and the figures
* are then withheld.
let failed = 0
let bit_read = vector(cycles)
let v1_read = vector(cycles)
let v2_read = vector(cycles)
let k = 0
while k < cycles
  let at_time = (k + 0.75) / fclk
  let read_bit = -1
  meas tran read_bit find v(bs) at=$&at_time
  let at_time = (k + 1) / fclk - 3e-9
  let read_v1 = 10
  let read_v2 = 10
  meas tran read_v1 find v1 at=$&at_time
  meas tran read_v2 find v2 at=$&at_time
  if read_bit = -1 or read_v1 = 10 or read_v2 = 10
    let failed = failed + 1
  end
  let bit_read[k] = read_bit gt supply_level / 2
  let v1_read[k] = read_v1
  let v2_read[k] = read_v2
  let k = k + 1
end

* Take the reference and the overload's own density
let last = cycles - 1
let reference_density = mean(bit_read[reference_from, last])
let step_end = step_cycle - 1
let overload_density = mean(bit_read[1, step_end])

* Walk back from the last window to the first one that misses
let recovered = -1
let start = cycles - window
while start >= step_cycle and recovered < 0
  let window_end = start + window - 1
  if abs(mean(bit_read[start, window_end]) - reference_density) > 1.5 / window + 1e-9
    let recovered = start + 1
  end
  let start = start - 1
end
if recovered < 0
  let recovered = step_cycle
end
let recovery_cycles = recovered - step_cycle

* Report the recovery and the largest v1 and v2 after the start
let v1_largest_v = vecmax(abs(v1_read[settle, last]))
let v2_largest_v = vecmax(abs(v2_read[settle, last]))
let v1_largest_after_v = vecmax(abs(v1_read[step_cycle, last]))
let v2_largest_after_v = vecmax(abs(v2_read[step_cycle, last]))
if failed > 0
  echo "Error: the recovery measure could not read $&failed cycles"
else
  if recovered + window > reference_from
    echo "Error: the density has not recovered before the reference cycles, so the reference is not steady"
  else
    print overload_density reference_density recovery_cycles
    print v1_largest_v v2_largest_v v1_largest_after_v v2_largest_after_v
  end
end
