* Loop benches in the integrating phase, in normal and TEST mode
.include board.spice
.param dcap=0 clocked=0 test_level=0

vtest test_source 0 {test_level*vdd}
rtest test_source test 1k
vtpol tpol_source 0 0
rtpol tpol_source tpol 1k

* Differential and common-mode breaks, all at ac 0 until the measure drives them
vbreak_p dm_y_p dm_x_p dc 0 ac 0
vbreak_n dm_y_n dm_x_n dc 0 ac 0
ibreak_p 0 dm_y_p dc 0 ac 0
ibreak_n 0 dm_y_n dc 0 ac 0
vbreak_c cm_y cm_x dc 0 ac 0
ibreak_c 0 cm_y dc 0 ac 0

* Hold the pins that TEST isolates, at 10 GOhm like the other DC paths
rhold_exc exc vcm 10G
rhold_snp snp vcm 10G
rhold_snn snn vcm 10G
.nodeset v(xchip.bit)=0

* Run normal mode, then TEST, and keep the worse margins
.control
set dm_worst = 1000
set cm_worst = 1000
let mode = 0
while mode < 2
  alterparam test_level = $&mode
  reset
  .include measure/loop_margin.spice
  let mode = mode + 1
end
let dm_pm_deg = $dm_worst
let cm_pm_deg = $cm_worst
print dm_pm_deg cm_pm_deg
.endc
