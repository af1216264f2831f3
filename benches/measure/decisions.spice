* Comparator decisions against the held v2, read once a cycle
* Included in a .control block after the counted transient. The deck includes
* measure/decision_hold.spice in its netlist, saves v(bs), v(decision_held),
* v(decision_drift), v(xchip.v2p), v(xchip.v2n) and v(xchip.xcore.p1), and
* reads cycles settle to decided - 1.
* A noiseless comparator with any offset splits v2 at one threshold: every
* decision above it is a one and every decision below it a zero. The measure
* prints the highest held v2 decided as a zero, the lowest decided as a one,
* and the first less the second, the overlap. The overlap is negative when
* one threshold splits the run, and it is positive by no more than the drift
* of v2 between the hold and the strobe, the comparator's hysteresis and its
* kickback. A time step that spans the strobe keeps the old bit far from the
* threshold and makes it large. The offset itself moves the threshold, not
* the overlap, so no band is needed. The comparator_offset bench measures the
* offset for the datasheet.

* Check that the saved vectors are there, since a failed let keeps the old value
let decision_given = 0
let decision_given = length(v(bs)) * length(v(decision_held)) * length(v(decision_drift)) * length(v(xchip.v2p)) * length(v(xchip.v2n)) * length(v(xchip.xcore.p1))

* Read each bit and its held v2 in the middle of phase 1
* A reading that fails keeps its starting value of 1e30, which is counted.
echo "decisions: reading cycles $&settle to $&decided"
let decision_failed = 0
let decision_zeros = 0
let decision_ones = 0
let zero_highest = -1e30
let one_lowest = 1e30
let k = settle
while k < decided
  let read_at = (k + 0.25) / fclk
  let read_bit = 1e30
  let read_held = 1e30
  meas tran read_bit find v(bs) at=$&read_at
  meas tran read_held find v(decision_held) at=$&read_at
  if read_bit = 1e30 or read_held = 1e30
    let decision_failed = decision_failed + 1
  else
    if read_bit > vdd_level / 2
      let decision_ones = decision_ones + 1
      if read_held < one_lowest
        let one_lowest = read_held
      end
    else
      let decision_zeros = decision_zeros + 1
      if read_held > zero_highest
        let zero_highest = read_held
      end
    end
  end
  let k = k + 1
end

* Take the largest drift of v2 from the hold to the strobe
* The gate runs from the end of the hold to 47 ns after CLK rises, the latest
* strobe, while P1 is still below a tenth of the supply, so the comparator's
* kickback after an earlier strobe is left out.
let drift_from = settle / fclk
let drift_to = decided / fclk
let drift_gated = v(decision_drift) * (v(xchip.xcore.p1) lt vdd_level / 10) * abs(v(xchip.v2p) - v(xchip.v2n) - v(decision_held)) * 1000
let decision_drift_mv = 1e30
meas tran decision_drift_mv max drift_gated from=$&drift_from to=$&drift_to

* Report the threshold's two sides and their overlap
* A run with no decision of one kind has no threshold to judge, so it gives no
* figure.
print decision_zeros decision_ones
if decision_given = 0 or decision_failed > 0 or decision_drift_mv = 1e30
  echo "Error: the decision measure could not read $&decision_failed cycles or the drift"
else
  if decision_zeros = 0 or decision_ones = 0
    echo "Error: the decision measure found no decision of one kind ($&decision_zeros zeros, $&decision_ones ones)"
  else
    let decision_zero_max_mv = zero_highest * 1000
    let decision_one_min_mv = one_lowest * 1000
    let decision_overlap_mv = decision_zero_max_mv - decision_one_min_mv
    print decision_zero_max_mv decision_one_min_mv decision_overlap_mv
  end
end
