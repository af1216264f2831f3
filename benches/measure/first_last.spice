* First and last 32 counted cycles of a loop run
* Included in a .control block after the counted transient. The deck gives
* settle, count, fclk and vcm_level, and saves both integrators' outputs and
* the load gates LG1 and LG2. Each figure is a time average over its 32
* cycles: the output common modes as offsets from VCM (mV), v1 and its rms
* (V), and the load gates (V). A run that starts at rest reads the same in
* both windows, within the bit pattern's own spread.

* Check that the saved vectors are there, since a failed let keeps the old value
let first_last_given = 0
let first_last_given = length(v(xchip.v1p)) * length(v(xchip.v1n)) * length(v(xchip.v2p)) * length(v(xchip.v2n)) * length(v(xchip.lg1)) * length(v(xchip.lg2))

* Set the two windows
let first_from = settle / fclk
let first_to = (settle + 32) / fclk
let last_from = (settle + count - 32) / fclk
let last_to = (settle + count) / fclk
let out1_offset_mv = ((v(xchip.v1p) + v(xchip.v1n)) / 2 - vcm_level) * 1e3
let out2_offset_mv = ((v(xchip.v2p) + v(xchip.v2n)) / 2 - vcm_level) * 1e3
let v1_window = v(xchip.v1p) - v(xchip.v1n)

* Average each figure over both windows
* A reading that fails keeps its starting value of 1e30, and the figures are
* then withheld. The readings carry names of their own, so that only a
* complete set is printed under the figures' names.
let window_out1_first_mv = 1e30
let window_out1_last_mv = 1e30
let window_out2_first_mv = 1e30
let window_out2_last_mv = 1e30
let window_v1_first_v = 1e30
let window_v1_last_v = 1e30
let window_v1_rms_first_v = 1e30
let window_v1_rms_last_v = 1e30
let window_lg1_first_v = 1e30
let window_lg1_last_v = 1e30
let window_lg2_first_v = 1e30
let window_lg2_last_v = 1e30
meas tran window_out1_first_mv avg out1_offset_mv from=$&first_from to=$&first_to
meas tran window_out1_last_mv avg out1_offset_mv from=$&last_from to=$&last_to
meas tran window_out2_first_mv avg out2_offset_mv from=$&first_from to=$&first_to
meas tran window_out2_last_mv avg out2_offset_mv from=$&last_from to=$&last_to
meas tran window_v1_first_v avg v1_window from=$&first_from to=$&first_to
meas tran window_v1_last_v avg v1_window from=$&last_from to=$&last_to
meas tran window_v1_rms_first_v rms v1_window from=$&first_from to=$&first_to
meas tran window_v1_rms_last_v rms v1_window from=$&last_from to=$&last_to
meas tran window_lg1_first_v avg v(xchip.lg1) from=$&first_from to=$&first_to
meas tran window_lg1_last_v avg v(xchip.lg1) from=$&last_from to=$&last_to
meas tran window_lg2_first_v avg v(xchip.lg2) from=$&first_from to=$&first_to
meas tran window_lg2_last_v avg v(xchip.lg2) from=$&last_from to=$&last_to

* Report both windows
let first_last_read = window_out1_first_mv lt 1e30 and window_out1_last_mv lt 1e30 and window_out2_first_mv lt 1e30 and window_out2_last_mv lt 1e30 and window_v1_first_v lt 1e30 and window_v1_last_v lt 1e30 and window_v1_rms_first_v lt 1e30 and window_v1_rms_last_v lt 1e30 and window_lg1_first_v lt 1e30 and window_lg1_last_v lt 1e30 and window_lg2_first_v lt 1e30 and window_lg2_last_v lt 1e30
if first_last_given > 0 and first_last_read
  let out1_first_mv = window_out1_first_mv
  let out1_last_mv = window_out1_last_mv
  let out2_first_mv = window_out2_first_mv
  let out2_last_mv = window_out2_last_mv
  let v1_first_v = window_v1_first_v
  let v1_last_v = window_v1_last_v
  let v1_rms_first_v = window_v1_rms_first_v
  let v1_rms_last_v = window_v1_rms_last_v
  let lg1_first_v = window_lg1_first_v
  let lg1_last_v = window_lg1_last_v
  let lg2_first_v = window_lg2_first_v
  let lg2_last_v = window_lg2_last_v
  print out1_first_mv out1_last_mv out2_first_mv out2_last_mv
  print v1_first_v v1_last_v v1_rms_first_v v1_rms_last_v
  print lg1_first_v lg1_last_v lg2_first_v lg2_last_v
else
  echo "Error: the first and last cycles could not be read"
end
