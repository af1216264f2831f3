* Placement of the time-step comb from the run's own clock edges
* Included in a .control block ahead of the counted transient, in a deck that
* includes benches/step_comb.spice in its netlist. CLK must start to rise at
* each multiple of 1/fclk, as the board's clock does. The short runs save
* only the three clock nodes, so the deck gives its own save list after this.

* Read the edges twice
* Each pass runs comb_cycles cycles and a quarter, and reads the last rise of
* CLK and P1 and the last fall of P1DB, which lie in the last cycle, as times
* from the start of that cycle. A delay (td) at the start of CLK's rise made
* ngspice report a time 2.8 us before it in the powerup deck at ss_cold, so
* the measures take the last edges instead. The first pass finds each edge
* within one of its steps, which span up to 1.5 ns away from the comb, and
* places the comb there. The second pass reads the edges to a few
* picoseconds between the comb's corners and places it again.
* A reading that fails keeps its zero, and the comb is then not placed.
echo "step comb: reading the clock edges of cycle $&comb_cycles"
save v(clk) v(xchip.xcore.p1) v(xchip.xcore.p1db)
let comb_stop = (comb_cycles + 0.25) * comb_period
let comb_start = comb_cycles * comb_period
let comb_placed = 0
let comb_pass = 1
while comb_pass <= 2
  tran 1n $&comb_stop 0 20n
  let comb_clk = 0
  let comb_p1 = 0
  let comb_p1db = 0
  meas tran comb_clk when v(clk)=$&comb_half rise=last
  meas tran comb_p1 when v(xchip.xcore.p1)=$&comb_half rise=last
  meas tran comb_p1db when v(xchip.xcore.p1db)=$&comb_half fall=last
  if comb_clk > comb_start and comb_p1 > comb_clk and comb_p1db > comb_clk
    let comb_p1_at = comb_p1 - comb_start
    let comb_p1db_at = comb_p1db - comb_start
    alterparam comb_p1_at = $&comb_p1_at
    alterparam comb_p1db_at = $&comb_p1db_at
    reset
    let comb_placed = comb_placed + 1
  end
  let comb_pass = comb_pass + 1
end

* Report where the comb lies
if comb_placed = 2
  let comb_p1_at_ns = comb_p1_at * 1e9
  let comb_p1db_at_ns = comb_p1db_at * 1e9
  print comb_p1_at_ns comb_p1db_at_ns
else
  echo "Error: the step comb found no rise of CLK and P1 and no fall of P1DB after $&comb_start s"
end
