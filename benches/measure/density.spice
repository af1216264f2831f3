* Ones-density, supply power and reference current over the counted window
* Included in a .control block after the counted transient. The deck includes
* measure/sample.spice and measure/balance.spice in its netlist, and saves
* v(bs), v(vdd), v(sample), i(vsupply), i(vrefp_source), v(xchip.v1p) and
* v(xchip.v1n). Each bit is sampled once, so the window of cycles settle to
* settle + count - 1 holds exactly count bits.

* Check that the saved vectors are there, since a failed let keeps the old value
let density_given = 0
let density_given = length(v(bs)) * length(v(vdd)) * length(v(sample)) * length(i(vsupply)) * length(i(vrefp_source)) * length(v(xchip.v1p)) * length(v(xchip.v1n))

* Average over the window
let window_from = settle / fclk
let window_to = (settle + count) / fclk
let bs_sampled = v(bs) * v(sample)
let vdd_sampled = v(vdd) * v(sample)
let bs_sum = 1e30
let vdd_sum = 1e30
let supply_current = 1e30
let refp_current = 1e30
meas tran bs_sum avg bs_sampled from=$&window_from to=$&window_to
meas tran vdd_sum avg vdd_sampled from=$&window_from to=$&window_to
meas tran supply_current avg i(vsupply) from=$&window_from to=$&window_to
meas tran refp_current avg i(vrefp_source) from=$&window_from to=$&window_to

* Add the charge balance over the same cycles
let v1_difference = v(xchip.v1p) - v(xchip.v1n)
let v1_start_at = settle / fclk - 3e-9
let v1_end_at = (settle + count) / fclk - 3e-9
let v1_start = 1e30
let v1_end = 1e30
meas tran v1_start find v1_difference at=$&v1_start_at
meas tran v1_end find v1_difference at=$&v1_end_at

* Report the density, the power and the reference current
* A reading that fails keeps its starting value of 1e30, and the figures are
* then withheld.
let density_read = bs_sum lt 1e30 and vdd_sum lt 1e30 and supply_current lt 1e30 and refp_current lt 1e30
let balance_read = v1_start lt 1e30 and v1_end lt 1e30
if density_given > 0 and density_read and balance_read and vdd_sum > 0
  let density = bs_sum / vdd_sum
  let power_uw = -supply_current * vdd_level * 1e6
  let refp_ua = -refp_current * 1e6
  let density_balance = density + balance_gain * (v1_end - v1_start) / count
  print density power_uw refp_ua density_balance
else
  echo "Error: the density measure could not read its window"
end
