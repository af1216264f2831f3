* Ones-density of the tester's first count after power-up
* Included inside a .control block after the transient. The deck gives fclk,
* the supply level (supply_level), the cycles waited (wait_cycles) and the
* cycles counted after them (count). Cycle k ends at the (k + 1)-th rising
* edge of CLK, and its bit is read on BS in the middle of its phase 2, at
* (k + 0.75) / fclk, against half the supply.

* Read each counted bit
* A reading that fails keeps the -1 V it starts with, and the figure is then
* withheld.
let failed = 0
let ones = 0
let k = wait_cycles + 1
while k <= wait_cycles + count
  let at_time = (k + 0.75) / fclk
  let read_bit = -1
  meas tran read_bit find v(bs) at=$&at_time
  if read_bit = -1
    let failed = failed + 1
  else
    if read_bit > supply_level / 2
      let ones = ones + 1
    end
  end
  let k = k + 1
end

* Report the density of the counted cycles
let first_density = ones / count
if failed > 0
  echo "Error: the first count could not read $&failed of its bits"
else
  print first_density
end
