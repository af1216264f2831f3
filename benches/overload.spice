kaycapsigma overload recovery
.include ../spice/modulator.spice
.include supplies.spice
.param press=0.6p step_cycle=64 cycles=288 clocked=1
.param dcap_over={press} dcap={press > 0 ? 0.25p : -0.25p}
.csparam fclk={fclk}
.csparam supply_level={vdd}
.csparam step_cycle={step_cycle}
.csparam cycles={cycles}

* Clock through 100 Ohm with 5 ns edges, rising at the start of each cycle
vclock clock_source 0 pulse(0 {clocked*vdd} {1/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclock clock_source clk 100

* Sensor pressed to dcap_over, released to dcap in cycle step_cycle
* A positive press raises CP and lowers CN and is released to +0.25 pF, and a
* negative one the other way to -0.25 pF.
* Each side is its fixed part plus the difference of the pressed and
* released inputs (press_step) through a switch. On the side whose
* capacitance falls on release, the switch opens, and on the other it
* closes. The switches move in the
* middle of phase 1 of cycle step_cycle, when the sensor charges to its
* reference through 2 kOhm in a few ns, so that cycle and every later one
* take the released sensor whole.
.param press_step={abs(dcap_over-dcap)}
.param pressed_p={dcap_over > dcap ? 1 : 0}
rexc exc exc_sensor {rsen}
rsnp snp snp_sensor {rsen}
rsnn snn snn_sensor {rsen}
cexc exc 0 {cpar}
csnp snp 0 {cpar}
csnn snn 0 {cpar}
csensor_p exc_sensor snp_sensor {csen+min(dcap, dcap_over)}
csensor_n exc_sensor snn_sensor {csen-max(dcap, dcap_over)}
cpress_p exc_sensor press_p {press_step}
cpress_n exc_sensor press_n {press_step}
spress_p press_p snp_sensor control_p 0 sensor_switch
spress_n press_n snn_sensor control_n 0 sensor_switch
.model sensor_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vcontrol_p control_p 0 pwl(0 {pressed_p} {(step_cycle+0.25)/fclk} {pressed_p} {(step_cycle+0.25)/fclk+1n} {1-pressed_p})
vcontrol_n control_n 0 pwl(0 {1-pressed_p} {(step_cycle+0.25)/fclk} {1-pressed_p} {(step_cycle+0.25)/fclk+1n} {pressed_p})

* Bit stream into a tester input, logic inputs through 1 kOhm
cbs bs 0 5p
vtest test_source 0 0
rtest test_source test 1k
vtpol tpol_source 0 0
rtpol tpol_source tpol 1k

xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs modulator

* Determinate start and time-step comb
.include start.spice
.include step_comb.spice

.control
* Place the comb on this run's clock edges
.include place_comb.spice

* Run the overload and the recovery in one transient
echo "overload: $&step_cycle cycles pressed, then released, $&cycles in all"
save v(bs) v(xchip.v1p) v(xchip.v1n) v(xchip.v2p) v(xchip.v2n)
let tstop = cycles / fclk + 10e-9
tran 1n $&tstop 0 20n

* Read the recovery against the last 128 cycles, in windows of 32, and the
* largest v1 and v2 after the first 32 cycles
let v1 = v(xchip.v1p) - v(xchip.v1n)
let v2 = v(xchip.v2p) - v(xchip.v2n)
let window = 32
let reference_from = cycles - 128
let settle = 32
.include measure/recovery.spice
.endc

.end
