* Largest settled integrator output a side over the counted window
* Included in a .control block after the counted transient. The deck includes
* measure/settled_gate.spice in its netlist and saves v(settled) with the four
* outputs. Each output is read once a cycle in a gate 8 ns wide that ends 3 ns
* before CLK rises, which is the end of the integrating phase, so the
* switching transients of phase 1 and of the start of phase 2 are not counted.

* Check that the saved vectors are there, since a failed let keeps the old value
let settled_given = 0
let settled_given = length(v(settled)) * length(v(xchip.v1p)) * length(v(xchip.v1n)) * length(v(xchip.v2p)) * length(v(xchip.v2n))

* Take the largest gated output a side
let settled_from = settle / fclk
let settled_to = (settle + count) / fclk
let v1_gated = abs(v(xchip.v1p) - v(xchip.v1n)) / 2 * v(settled)
let v2_gated = abs(v(xchip.v2p) - v(xchip.v2n)) / 2 * v(settled)
let v1_largest = 1e30
let v2_largest = 1e30
meas tran v1_largest max v1_gated from=$&settled_from to=$&settled_to
meas tran v2_largest max v2_gated from=$&settled_from to=$&settled_to

* Report both
if settled_given > 0 and v1_largest lt 1e30 and v2_largest lt 1e30
  let v1_settled_v = v1_largest
  let v2_settled_v = v2_largest
  print v1_settled_v v2_settled_v
else
  echo "Error: the settled-swing measure could not read its window"
end
