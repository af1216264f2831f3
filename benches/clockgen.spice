kaycapsigma clock phases under their switch loads
.include supplies.spice
.include clock_loads.spice

* Clock through 100 Ohm with 5 ns edges, rising at the start of each cycle
vclock clock_source 0 pulse(0 {vdd} {1/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclock clock_source clk 100

xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* Comparator as a load on P1 and P1DB, with a small input so that it never
* sits metastable
vinp inp 0 {vcm+5m}
vinn inn 0 {vcm-5m}
xcomp vdd 0 inp inn p1 bit bitb p1db comparator

.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.tran 0.1n {3.5/fclk} 0 0.5n
.include measure/phases.spice
