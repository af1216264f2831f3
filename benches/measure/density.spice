* Ones-density, supply power and reference current over the counted window
* The deck gives settle and count in cycles and names the bit-stream pin bs,
* the supply pin vdd, and the sources vsupply and vrefp_source. Each bit is
* sampled once, so the window of cycles settle to settle + count - 1 holds
* exactly count bits.
.include sample.spice
.include balance.spice
.meas tran bs_sum avg par('v(bs)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran vdd_sum avg par('v(vdd)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran supply_current avg i(vsupply) from={settle/fclk} to={(settle+count)/fclk}
.meas tran refp_current avg i(vrefp_source) from={settle/fclk} to={(settle+count)/fclk}
.meas tran density param='bs_sum/vdd_sum'
.meas tran power_uw param='-supply_current*vdd*1e6'
.meas tran refp_ua param='-refp_current*1e6'

* Add the charge balance over the same cycles
.meas tran v1_start find par('v(xchip.v1p)-v(xchip.v1n)') at={settle/fclk-3n}
.meas tran v1_end find par('v(xchip.v1p)-v(xchip.v1n)') at={(settle+count)/fclk-3n}
.meas tran density_balance param='density + balance_gain*(v1_end - v1_start)/count'
