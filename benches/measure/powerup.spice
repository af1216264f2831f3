* Cycles from a supply ramp to settled operation
* Included inside a .control block after the transient. The deck gives, as
* offsets from VCM, the second OTA's summing-node common mode (sum2) and the
* first and second integrators' output common modes (out1, out2), with fclk,
* the number of cycles run (cycles), the last cycles that give the resting
* values (rest_cycles) and the band around each resting value (band).
* Each offset is read once a cycle, 5 ns before CLK rises, at the end of the
* integrating phase. Cycle k ends at the (k + 1)-th rising edge of CLK, the
* first of which comes after the ramp.

* Check that the three offsets are there, since a failed let keeps the old value
let given = 0
let given = length(sum2) * length(out1) * length(out2)

* Read every cycle
* A reading that fails keeps the 1 V it starts with, which lies outside every
* band, and the figure is then withheld.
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

* Take the resting values from the last cycles
let first_rest = cycles - rest_cycles
let last = cycles - 1
let sum2_rest = mean(sum2_read[first_rest, last])
let out1_rest = mean(out1_read[first_rest, last])
let out2_rest = mean(out2_read[first_rest, last])
let sum2_rest_mv = sum2_rest * 1e3
let out1_rest_mv = out1_rest * 1e3
let out2_rest_mv = out2_rest * 1e3

* Keep the last cycle with an offset outside its band
let last_out = 0
let k = 1
while k <= cycles
  let away = abs(sum2_read[k - 1] - sum2_rest)
  if abs(out1_read[k - 1] - out1_rest) > away
    let away = abs(out1_read[k - 1] - out1_rest)
  end
  if abs(out2_read[k - 1] - out2_rest) > away
    let away = abs(out2_read[k - 1] - out2_rest)
  end
  if away > band
    let last_out = k
  end
  let k = k + 1
end

* Report the cycles to wait, which is the last cycle outside a band
* A run that is still outside a band in its last cycles reports a count in
* the resting window, which the row's limit lies below.
let settle_cycles = last_out
if failed = 0 and given > 0
  print sum2_rest_mv out1_rest_mv out2_rest_mv
  print settle_cycles
else
  echo "Error: the power-up measure could not read $&failed cycles"
end
