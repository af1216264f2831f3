* Placement of the time-step comb from the run's own clock edges
* Included in a .control block ahead of the counted transient, in a deck that
* includes benches/step_comb.spice in its netlist. CLK must start to rise at
* each multiple of 1/fclk, as the board's clock does. The short run saves only
* the three clock nodes, so the deck gives its own save list after this.

* Run the first cycles
echo "step comb: reading the clock edges of cycle $&comb_cycles"
save v(clk) v(xchip.xcore.p1) v(xchip.xcore.p1db)
let comb_stop = (comb_cycles + 0.25) * comb_period
tran 1n $&comb_stop 0 20n

* Read CLK's rise, P1's rise and P1DB's fall in the last cycle
* The comb's times count from the start of the cycle, where CLK starts to
* rise. A reading that fails keeps its zero, and the comb is then not placed.
let comb_start = comb_cycles * comb_period
let comb_clk = 0
let comb_p1 = 0
let comb_p1db = 0
meas tran comb_clk when v(clk)=$&comb_half rise=1 td=$&comb_start
meas tran comb_p1 when v(xchip.xcore.p1)=$&comb_half rise=1 td=$&comb_start
meas tran comb_p1db when v(xchip.xcore.p1db)=$&comb_half fall=1 td=$&comb_start

* Place the comb and reload the circuit
let comb_p1_at = comb_p1 - comb_start
let comb_p1db_at = comb_p1db - comb_start
if comb_clk > comb_start and comb_p1 > comb_clk and comb_p1db > comb_clk
  let comb_p1_at_ns = comb_p1_at * 1e9
  let comb_p1db_at_ns = comb_p1db_at * 1e9
  print comb_p1_at_ns comb_p1db_at_ns
  alterparam comb_p1_at = $&comb_p1_at
  alterparam comb_p1db_at = $&comb_p1db_at
  reset
else
  echo "Error: the step comb found no rise of CLK and P1 and no fall of P1DB after $&comb_start s"
end
