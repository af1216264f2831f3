Loops with a missing injection source, which must fail
* Each side is gm into R1 || C1, broken before a load R2 || C2, with a second
* pole R3 C3 in the forward path: T = gm (R1 || R2) / (1 + s R (C1 + C2)) / (1 + s R3 C3).
.param gm=1m r1=2meg r2=2meg c1=1p c2=1p r3=1k
.param c3_mode0=1.2p c3_mode1=0.6p cc3_mode0=0.3p cc3_mode1=0.9p
.param mode=0
.param c3={mode == 0 ? c3_mode0 : c3_mode1}
.param cc3={mode == 0 ? cc3_mode0 : cc3_mode1}

* Differential loop, one copy a side
gp dm_x_p 0 mp 0 {gm}
r1p dm_x_p 0 {r1}
c1p dm_x_p 0 {c1}
vbreak_p dm_y_p dm_x_p dc 0 ac 0
ibreak_p 0 dm_y_p dc 0 ac 0
r2p dm_y_p 0 {r2}
c2p dm_y_p 0 {c2}
ep bp 0 dm_y_p 0 1
r3p bp mp {r3}
c3p mp 0 {c3}
gn dm_x_n 0 mn 0 {gm}
r1n dm_x_n 0 {r1}
c1n dm_x_n 0 {c1}
vbreak_n dm_y_n dm_x_n dc 0 ac 0
r2n dm_y_n 0 {r2}
c2n dm_y_n 0 {c2}
en bn 0 dm_y_n 0 1
r3n bn mn {r3}
c3n mn 0 {c3}

* Common-mode loop
gc cm_x 0 mc 0 {gm}
r1c cm_x 0 {r1}
c1c cm_x 0 {c1}
vbreak_c cm_y cm_x dc 0 ac 0
ibreak_c 0 cm_y dc 0 ac 0
r2c cm_y 0 {r2}
c2c cm_y 0 {c2}
ec bc 0 cm_y 0 1
r3c bc mc {r3}
c3c mc 0 {cc3}

.control
set dm_worst = 1000
set cm_worst = 1000
let mode = 0
while mode < 2
  alterparam mode = $&mode
  reset
  .include ../../benches/measure/loop_margin.spice
  let mode = mode + 1
end
let dm_pm_deg = $dm_worst
let cm_pm_deg = $cm_worst
print dm_pm_deg cm_pm_deg
.endc
.end
