* First and last 32 counted cycles of a loop run
* The deck gives settle and count in cycles and saves both integrators'
* outputs and the load gates LG1 and LG2. Each figure is a time average over
* its 32 cycles: the output common modes as offsets from VCM (mV), v1 and its
* rms (V), and the load gates (V). A run that starts at rest reads the same
* in both windows, within the bit pattern's own spread.
.meas tran out1_first_mv avg par('((v(xchip.v1p)+v(xchip.v1n))/2-vcm)*1e3') from={settle/fclk} to={(settle+32)/fclk}
.meas tran out1_last_mv avg par('((v(xchip.v1p)+v(xchip.v1n))/2-vcm)*1e3') from={(settle+count-32)/fclk} to={(settle+count)/fclk}
.meas tran out2_first_mv avg par('((v(xchip.v2p)+v(xchip.v2n))/2-vcm)*1e3') from={settle/fclk} to={(settle+32)/fclk}
.meas tran out2_last_mv avg par('((v(xchip.v2p)+v(xchip.v2n))/2-vcm)*1e3') from={(settle+count-32)/fclk} to={(settle+count)/fclk}
.meas tran v1_first_v avg par('v(xchip.v1p)-v(xchip.v1n)') from={settle/fclk} to={(settle+32)/fclk}
.meas tran v1_last_v avg par('v(xchip.v1p)-v(xchip.v1n)') from={(settle+count-32)/fclk} to={(settle+count)/fclk}
.meas tran v1_rms_first_v rms par('v(xchip.v1p)-v(xchip.v1n)') from={settle/fclk} to={(settle+32)/fclk}
.meas tran v1_rms_last_v rms par('v(xchip.v1p)-v(xchip.v1n)') from={(settle+count-32)/fclk} to={(settle+count)/fclk}
.meas tran lg1_first_v avg v(xchip.lg1) from={settle/fclk} to={(settle+32)/fclk}
.meas tran lg1_last_v avg v(xchip.lg1) from={(settle+count-32)/fclk} to={(settle+count)/fclk}
.meas tran lg2_first_v avg v(xchip.lg2) from={settle/fclk} to={(settle+32)/fclk}
.meas tran lg2_last_v avg v(xchip.lg2) from={(settle+count-32)/fclk} to={(settle+count)/fclk}
