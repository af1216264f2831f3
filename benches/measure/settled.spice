* Largest settled integrator output a side over the counted window
* Each output is read once a cycle in a gate 8 ns wide that ends 3 ns before
* CLK rises, which is the end of the integrating phase, so the switching
* transients of phase 1 and of the start of phase 2 are not counted. The deck
* saves v(settled) with the four outputs.
vsettled settled 0 pulse(0 1 {1/fclk-12n} 1n 1n 8n {1/fclk})
.meas tran v1_settled_v max par('abs(v(xchip.v1p)-v(xchip.v1n))/2*v(settled)') from={settle/fclk} to={(settle+count)/fclk}
.meas tran v2_settled_v max par('abs(v(xchip.v2p)-v(xchip.v2n))/2*v(settled)') from={settle/fclk} to={(settle+count)/fclk}
