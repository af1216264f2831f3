* Ones-densities of the two test polarities in one transient
* Included in a .control block after the counted transient. The deck includes
* measure/sample.spice and measure/balance.spice in its netlist, and saves
* v(bs), v(vdd), v(sample), v(xchip.v1p) and v(xchip.v1n). TPOL is low for
* the first settle + count cycles and high for the next ones. Each polarity
* settles for settle cycles and is then counted for count cycles.

* Check that the saved vectors are there, since a failed let keeps the old value
let test_given = 0
let test_given = length(v(bs)) * length(v(vdd)) * length(v(sample)) * length(v(xchip.v1p)) * length(v(xchip.v1n))

* Average over both windows
let high_from = settle / fclk
let high_to = (settle + count) / fclk
let low_from = (2 * settle + count) / fclk
let low_to = 2 * (settle + count) / fclk
let bs_sampled = v(bs) * v(sample)
let vdd_sampled = v(vdd) * v(sample)
let high_sum = 1e30
let high_vdd = 1e30
let low_sum = 1e30
let low_vdd = 1e30
meas tran high_sum avg bs_sampled from=$&high_from to=$&high_to
meas tran high_vdd avg vdd_sampled from=$&high_from to=$&high_to
meas tran low_sum avg bs_sampled from=$&low_from to=$&low_to
meas tran low_vdd avg vdd_sampled from=$&low_from to=$&low_to

* Add the charge balance over the same cycles
let v1_difference = v(xchip.v1p) - v(xchip.v1n)
let v1_high_start_at = high_from - 3e-9
let v1_high_end_at = high_to - 3e-9
let v1_low_start_at = low_from - 3e-9
let v1_low_end_at = low_to - 3e-9
let v1_high_start = 1e30
let v1_high_end = 1e30
let v1_low_start = 1e30
let v1_low_end = 1e30
meas tran v1_high_start find v1_difference at=$&v1_high_start_at
meas tran v1_high_end find v1_difference at=$&v1_high_end_at
meas tran v1_low_start find v1_difference at=$&v1_low_start_at
meas tran v1_low_end find v1_difference at=$&v1_low_end_at

* Report both densities and their balances
* A reading that fails keeps its starting value of 1e30, and the figures are
* then withheld.
let sums_read = high_sum lt 1e30 and high_vdd lt 1e30 and low_sum lt 1e30 and low_vdd lt 1e30
let balance_read = v1_high_start lt 1e30 and v1_high_end lt 1e30 and v1_low_start lt 1e30 and v1_low_end lt 1e30
if test_given > 0 and sums_read and balance_read and high_vdd > 0 and low_vdd > 0
  let density_high = high_sum / high_vdd
  let density_low = low_sum / low_vdd
  let density_high_balance = density_high + balance_gain * (v1_high_end - v1_high_start) / count
  let density_low_balance = density_low + balance_gain * (v1_low_end - v1_low_start) / count
  print density_high density_low density_high_balance density_low_balance
else
  echo "Error: the test-density measure could not read its windows"
end
