* Ones-densities of the two test polarities in one transient
* TPOL is low for the first settle + count cycles and high for the next ones.
* Each polarity settles for settle cycles and is then counted for count cycles.
.include sample.spice
.meas tran high_sum avg par('v(bs)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran high_vdd avg par('v(vdd)*v(sample)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran low_sum avg par('v(bs)*v(sample)') from={(2*settle+count)/fclk} to={2*(settle+count)/fclk}
.meas tran low_vdd avg par('v(vdd)*v(sample)') from={(2*settle+count)/fclk} to={2*(settle+count)/fclk}
.meas tran density_high param='high_sum/high_vdd'
.meas tran density_low param='low_sum/low_vdd'
