* Bit sampling gate, 10 ns wide in the middle of phase 2 of every cycle
vsample sample 0 pulse(0 1 {0.75/fclk-5n} 1n 1n 10n {1/fclk})

* Give the counting measures their window
.csparam fclk={fclk}
.csparam settle={settle}
.csparam count={count}
.csparam vdd_level={vdd}
