Known-answer windows for the ones-density
* The bit stream goes high 20 ns into cycle 100 and stays high, so the window
* of cycles 32 to 288 holds 188 ones: density 0.734375. The supply feeds
* 36 kOhm (50 uA, 90 uW) and VREFP feeds 140 kOhm (10 uA). v1 reads +0.1 V
* at the end of cycle 31 and -0.1 V at the end of cycle 287, so the charge
* balance adds 38 * (-0.2) / (4 * 1.0 * 2 * 256) = -0.0037109 to the count:
* density_balance 0.7306641.
.param vdd=1.8 fclk=512e3 settle=32 count=256 vrefp=1.4 vrefn=0.4
vsupply supply 0 {vdd}
rsupply supply vdd 1
rload vdd 0 35999
vrefp_source vrefp 0 1.4
rrefp vrefp 0 140k
vbs bs 0 pwl(0 0 {100/fclk+20n} 0 {100/fclk+25n} {vdd})
vv1p xchip.v1p 0 pwl(0 0.95 {200/fclk} 0.95 {201/fclk} 0.75)
vv1n xchip.v1n 0 0.85
.include ../../benches/measure/sample.spice
.include ../../benches/measure/balance.spice
.control
let run_stop = (settle+count)/fclk+10n
tran 10n $&run_stop
.include ../../benches/measure/density.spice
.endc
.end
