* Board around the chip pins
.include supplies.spice

* Clock through 100 Ohm with 5 ns edges, rising at the start of each cycle.
* A deck that sets clocked to 0 holds it low, which holds phase 2.
vclock clock_source 0 pulse(0 {clocked*vdd} {1/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclock clock_source clk 100

* Sensor: CP = csen + dcap and CN = csen - dcap from the common electrode,
* rsen in series and cpar to ground at each pin
rexc exc exc_sensor {rsen}
rsnp snp snp_sensor {rsen}
rsnn snn snn_sensor {rsen}
cexc exc 0 {cpar}
csnp snp 0 {cpar}
csnn snn 0 {cpar}
csensor_p exc_sensor snp_sensor {csen+dcap}
csensor_n exc_sensor snn_sensor {csen-dcap}

* Bit stream into a tester input
cbs bs 0 5p
