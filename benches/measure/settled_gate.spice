* Read gate of the settled swing, 8 ns wide, ending 3 ns before CLK rises
vsettled settled 0 pulse(0 1 {1/fclk-12n} 1n 1n 8n {1/fclk})

* Give the measure its window
.csparam fclk={fclk}
.csparam settle={settle}
.csparam count={count}
