* Input common-mode range of the second OTA
* Included inside a .control block after a sweep of the input common mode.
* The deck gives, at each point, the common mode (vic_at, V), the
* differential gain (gain_at), the tail voltage (tail_at, V), the tail
* transistor's drain voltage over its saturation voltage (margin_at, V) and
* the tail current (current_at, A), with the index of the point at VCM
* (at_vcm). The range is where the gain stays at least 0.9 of its value at
* VCM and the tail's margin stays positive, read outward from VCM without a
* break.

* Check that every point was read
* An operating point that fails leaves its vectors unset, and the figures
* are then withheld.
let points = length(vic_at)
let failed = 0
if length(gain_at) < points or length(margin_at) < points or length(current_at) < points
  let failed = 1
end
if failed = 0 and (gain_at[at_vcm] <= 0 or vecmin(current_at) <= 0)
  let failed = 1
end

* Read the range outward from VCM
let gain_vcm = gain_at[at_vcm]
let low = at_vcm
while low > 0 and gain_at[low - 1] >= 0.9 * gain_vcm and margin_at[low - 1] > 0
  let low = low - 1
end
let high = at_vcm
while high < points - 1 and gain_at[high + 1] >= 0.9 * gain_vcm and margin_at[high + 1] > 0
  let high = high + 1
end

* Read where the tail alone leaves saturation
let tail_low = at_vcm
while tail_low > 0 and margin_at[tail_low - 1] > 0
  let tail_low = tail_low - 1
end

* Report the gain and tail at VCM and the range
let gain_vcm_db = 20 * log10(gain_vcm)
let tail_vcm_v = tail_at[at_vcm]
let tail_margin_vcm_v = margin_at[at_vcm]
let tail_current_vcm_ua = current_at[at_vcm] * 1e6
let vic_low_v = vic_at[low]
let vic_high_v = vic_at[high]
let vic_tail_low_v = vic_at[tail_low]
let gain_low_db = 20 * log10(gain_at[low])
let gain_high_db = 20 * log10(gain_at[high])
if failed > 0 or low = 0 or high = points - 1 or margin_at[at_vcm] <= 0
  echo "Error: the input range could not be read within the sweep"
else
  print gain_vcm_db tail_vcm_v tail_margin_vcm_v tail_current_vcm_ua
  print vic_low_v vic_high_v vic_tail_low_v gain_low_db gain_high_db
end

* Print every other point of the sweep
let k = 0
while k < points
  let sweep_vic = vic_at[k]
  let sweep_gain_db = 20 * log10(gain_at[k])
  let sweep_tail = tail_at[k]
  let sweep_margin = margin_at[k]
  let sweep_current = current_at[k] * 1e6
  echo "sweep vic $&sweep_vic V gain $&sweep_gain_db dB tail $&sweep_tail V margin $&sweep_margin V current $&sweep_current uA"
  let k = k + 2
end
