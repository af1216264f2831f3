* Cycles from a supply ramp to the steady envelope
* Included inside a .control block after the transient. The deck gives, as
* offsets from VCM, the second OTA's summing-node common mode (sum2) and the
* first and second integrators' output common modes (out1, out2), with fclk,
* the number of cycles run (cycles) and the margin that widens each steady
* envelope (margin).
* Each offset is read once a cycle, 5 ns before CLK rises, at the end of the
* integrating phase. Cycle k ends at the (k + 1)-th rising edge of CLK, the
* first of which comes after the ramp. The last third of the cycles gives each
* common mode's steady envelope (its lowest and highest reading), because the
* bit pattern swings the common modes in steady operation too.

* Check that the three offsets are there, since a failed let keeps the old value
let given = 0
let given = length(sum2) * length(out1) * length(out2)

* Read every cycle
* A reading that fails keeps the 1 V it starts with, and the figure is then
* withheld.
let failed = 0
let sum2_read = vector(cycles)
let out1_read = vector(cycles)
let out2_read = vector(cycles)
let k = 1
while k <= cycles
  let at_time = (k + 1) / fclk - 5e-9
  let read_sum2 = 1
  let read_out1 = 1
  let read_out2 = 1
  meas tran read_sum2 find sum2 at=$&at_time
  meas tran read_out1 find out1 at=$&at_time
  meas tran read_out2 find out2 at=$&at_time
  if read_sum2 = 1 or read_out1 = 1 or read_out2 = 1
    let failed = failed + 1
  end
  let sum2_read[k - 1] = read_sum2
  let out1_read[k - 1] = read_out1
  let out2_read[k - 1] = read_out2
  let k = k + 1
end

* Take each steady envelope from the last third
let first_steady = cycles - floor(cycles / 3)
let middle_steady = first_steady + floor((cycles - first_steady) / 2)
let last = cycles - 1
let sum2_low = vecmin(sum2_read[first_steady, last])
let sum2_high = vecmax(sum2_read[first_steady, last])
let out1_low = vecmin(out1_read[first_steady, last])
let out1_high = vecmax(out1_read[first_steady, last])
let out2_low = vecmin(out2_read[first_steady, last])
let out2_high = vecmax(out2_read[first_steady, last])

* Check that the last third is steady
* A common mode still drifting there would widen its own envelope and make a
* slow approach read short. The mean of the last sixth must lie within the
* envelope of the sixth before it, widened by the margin.
let drifting = 0
let early_end = middle_steady - 1
if abs(mean(sum2_read[middle_steady, last]) - (vecmin(sum2_read[first_steady, early_end]) + vecmax(sum2_read[first_steady, early_end])) / 2) > (vecmax(sum2_read[first_steady, early_end]) - vecmin(sum2_read[first_steady, early_end])) / 2 + margin
  let drifting = drifting + 1
end
if abs(mean(out1_read[middle_steady, last]) - (vecmin(out1_read[first_steady, early_end]) + vecmax(out1_read[first_steady, early_end])) / 2) > (vecmax(out1_read[first_steady, early_end]) - vecmin(out1_read[first_steady, early_end])) / 2 + margin
  let drifting = drifting + 1
end
if abs(mean(out2_read[middle_steady, last]) - (vecmin(out2_read[first_steady, early_end]) + vecmax(out2_read[first_steady, early_end])) / 2) > (vecmax(out2_read[first_steady, early_end]) - vecmin(out2_read[first_steady, early_end])) / 2 + margin
  let drifting = drifting + 1
end

* Find the first 32 cycles wholly inside the widened envelopes
* The start approaches its envelope without resting inside it for long, so
* the count is the last cycle outside before that stretch. Rare pattern
* states outside the envelope after it are not the start, and the largest
* distance of any later reading beyond its envelope is printed apart.
let beyond = vector(cycles)
let k = 1
while k <= cycles
  let distances = vector(6)
  let distances[0] = sum2_low - margin - sum2_read[k - 1]
  let distances[1] = sum2_read[k - 1] - sum2_high - margin
  let distances[2] = out1_low - margin - out1_read[k - 1]
  let distances[3] = out1_read[k - 1] - out1_high - margin
  let distances[4] = out2_low - margin - out2_read[k - 1]
  let distances[5] = out2_read[k - 1] - out2_high - margin
  let beyond[k - 1] = vecmax(distances)
  let k = k + 1
end
let stretch = 32
let inside = 0
let last_out = -1
let k = 1
while k <= cycles and last_out < 0
  if beyond[k - 1] > 0
    let inside = 0
  else
    let inside = inside + 1
  end
  if inside = stretch
    let last_out = k - stretch
  end
  let k = k + 1
end
let later_beyond_mv = 0
if last_out >= 0 and last_out + stretch < cycles
  let later_from = last_out + stretch
  if vecmax(beyond[later_from, last]) > 0
    let later_beyond_mv = vecmax(beyond[later_from, last]) * 1e3
  end
end

* Report the envelopes in mV and the cycles to wait
let sum2_low_mv = sum2_low * 1e3
let sum2_high_mv = sum2_high * 1e3
let out1_low_mv = out1_low * 1e3
let out1_high_mv = out1_high * 1e3
let out2_low_mv = out2_low * 1e3
let out2_high_mv = out2_high * 1e3
let settle_cycles = last_out
if failed > 0 or given = 0
  echo "Error: the power-up measure could not read $&failed cycles"
else
  if last_out < 0
    echo "Error: the common modes never stay $&stretch cycles inside their steady envelopes"
  else
    if drifting > 0
      echo "Error: $&drifting common modes still drift in the last third of the run, so no steady envelope"
    else
      print sum2_low_mv sum2_high_mv out1_low_mv out1_high_mv out2_low_mv out2_high_mv
      print settle_cycles later_beyond_mv
    end
  end
end
