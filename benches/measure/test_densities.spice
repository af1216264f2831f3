* Ones-densities of the two test polarities in one transient
* TPOL is low for the first settle + count cycles and high for the next ones.
* Each polarity settles for settle cycles and is then counted for count cycles.
.include sample.spice
.include balance.spice
.meas tran high_sum avg par('v(bs)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran high_vdd avg par('v(vdd)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran low_sum avg par('v(bs)*v(sample)') from={(2*settle+count)/fclk} to={2*(settle+count)/fclk}
.meas tran low_vdd avg par('v(vdd)*v(sample)') from={(2*settle+count)/fclk} to={2*(settle+count)/fclk}
.meas tran density_high param='high_sum/high_vdd'
.meas tran density_low param='low_sum/low_vdd'

* Add the charge balance over the same cycles
.meas tran v1_high_start find par('v(xchip.v1p)-v(xchip.v1n)') at={settle/fclk-3n}
.meas tran v1_high_end find par('v(xchip.v1p)-v(xchip.v1n)') at={(settle+count)/fclk-3n}
.meas tran v1_low_start find par('v(xchip.v1p)-v(xchip.v1n)') at={(2*settle+count)/fclk-3n}
.meas tran v1_low_end find par('v(xchip.v1p)-v(xchip.v1n)') at={2*(settle+count)/fclk-3n}
.meas tran density_high_balance param='density_high + balance_gain*(v1_high_end - v1_high_start)/count'
.meas tran density_low_balance param='density_low + balance_gain*(v1_low_end - v1_low_start)/count'
