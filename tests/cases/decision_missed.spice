Time left with a missed decision
* As the first case, except that the decisions of cycles 4 and 5 are missed,
* so the bit keeps its level from cycle 3 until it changes in cycle 6. The
* first crossings after cycle 4 come 6.5 and 7.5 ns into cycle 6, so the time
* left at decision 4 reads 20.5 - 7.5 ns less two cycles, -3893.25 ns, and
* at decision 5 one cycle less, -1940.125 ns.
.param vdd=1.8 fclk=512e3
vp1db p1db 0 pwl(0 {vdd} {1/fclk+20n} {vdd} {1/fclk+21n} 0 {1/fclk+500n} 0 {1/fclk+501n} {vdd}
+ {2/fclk+20n} {vdd} {2/fclk+21n} 0 {2/fclk+500n} 0 {2/fclk+501n} {vdd} {3/fclk+20n} {vdd}
+ {3/fclk+21n} 0 {3/fclk+500n} 0 {3/fclk+501n} {vdd} {4/fclk+20n} {vdd} {4/fclk+21n} 0
+ {4/fclk+500n} 0 {4/fclk+501n} {vdd} {5/fclk+20n} {vdd} {5/fclk+21n} 0 {5/fclk+500n} 0
+ {5/fclk+501n} {vdd} {6/fclk+20n} {vdd} {6/fclk+21n} 0 {6/fclk+500n} 0 {6/fclk+501n} {vdd}
+ {7/fclk+20n} {vdd} {7/fclk+21n} 0 {7/fclk+500n} 0 {7/fclk+501n} {vdd})
vbit bit 0 pwl(0 {vdd} {2/fclk+6.0n} {vdd} {2/fclk+7.0n} 0 {3/fclk+9.0n} 0 {3/fclk+10.0n} {vdd}
+ {6/fclk+6.0n} {vdd} {6/fclk+7.0n} 0 {7/fclk+8.0n} 0 {7/fclk+9.0n} {vdd})
vbitb bitb 0 pwl(0 0 {2/fclk+7.0n} 0 {2/fclk+8.0n} {vdd} {3/fclk+8.0n} {vdd} {3/fclk+9.0n} 0 {6/fclk+7.0n} 0
+ {6/fclk+8.0n} {vdd} {7/fclk+9.0n} {vdd} {7/fclk+10.0n} 0)
.tran 0.5n {7.5/fclk} 0 2n
.include ../../benches/measure/decision.spice
.end
