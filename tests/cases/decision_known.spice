Known-answer time left in the latch window
* P1DB falls through half supply 20.5 ns into every cycle. The bit changes in
* cycles 2 to 7. BIT crosses half supply 6.5, 9.5, 4.5, 12.5, 6.5 and 8.5 ns
* into them and BITB 7.5, 8.5, 5.5, 10.5, 7.5 and 9.5 ns, so the later of the
* two is BITB in some cycles and BIT in others. The time left is 13, 11, 15,
* 8, 13 and 11 ns, and the least is 8 ns, from cycle 5.
.param vdd=1.8 fclk=512e3
vp1db p1db 0 pwl(0 {vdd} {1/fclk+20n} {vdd} {1/fclk+21n} 0 {1/fclk+500n} 0 {1/fclk+501n} {vdd}
+ {2/fclk+20n} {vdd} {2/fclk+21n} 0 {2/fclk+500n} 0 {2/fclk+501n} {vdd} {3/fclk+20n} {vdd}
+ {3/fclk+21n} 0 {3/fclk+500n} 0 {3/fclk+501n} {vdd} {4/fclk+20n} {vdd} {4/fclk+21n} 0
+ {4/fclk+500n} 0 {4/fclk+501n} {vdd} {5/fclk+20n} {vdd} {5/fclk+21n} 0 {5/fclk+500n} 0
+ {5/fclk+501n} {vdd} {6/fclk+20n} {vdd} {6/fclk+21n} 0 {6/fclk+500n} 0 {6/fclk+501n} {vdd}
+ {7/fclk+20n} {vdd} {7/fclk+21n} 0 {7/fclk+500n} 0 {7/fclk+501n} {vdd})
vbit bit 0 pwl(0 {vdd} {2/fclk+6.0n} {vdd} {2/fclk+7.0n} 0 {3/fclk+9.0n} 0 {3/fclk+10.0n} {vdd}
+ {4/fclk+4.0n} {vdd} {4/fclk+5.0n} 0 {5/fclk+12.0n} 0 {5/fclk+13.0n} {vdd}
+ {6/fclk+6.0n} {vdd} {6/fclk+7.0n} 0 {7/fclk+8.0n} 0 {7/fclk+9.0n} {vdd})
vbitb bitb 0 pwl(0 0 {2/fclk+7.0n} 0 {2/fclk+8.0n} {vdd} {3/fclk+8.0n} {vdd} {3/fclk+9.0n} 0 {4/fclk+5.0n} 0
+ {4/fclk+6.0n} {vdd} {5/fclk+10.0n} {vdd} {5/fclk+11.0n} 0 {6/fclk+7.0n} 0
+ {6/fclk+8.0n} {vdd} {7/fclk+9.0n} {vdd} {7/fclk+10.0n} 0)
.tran 0.5n {7.5/fclk} 0 2n
.include ../../benches/measure/decision.spice
.end
