* Peak differential integrator outputs over the counted window
.meas tran v1_peak_v max par('abs(v(xchip.v1p)-v(xchip.v1n))') from={settle/fclk} to={(settle+count)/fclk}
.meas tran v2_peak_v max par('abs(v(xchip.v2p)-v(xchip.v2n))') from={settle/fclk} to={(settle+count)/fclk}
