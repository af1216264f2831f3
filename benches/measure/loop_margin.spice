* Loop margins by double injection
* Included inside a .control block, once for each operating mode. The deck
* breaks its differential loop with series sources vbreak_p and vbreak_n from
* the driver nodes dm_x_p and dm_x_n to the load nodes dm_y_p and dm_y_n, with
* shunt sources ibreak_p and ibreak_n into the load nodes, and its common-mode
* loop with vbreak_c from cm_x to cm_y and ibreak_c into cm_y, all at ac 0.
* The worse margin of all the modes run so far is kept in the variables
* dm_worst and cm_worst, which the deck sets to 1000 before the first mode.
* A mode whose loop never crosses 0 dB sets them to "failed", so that no
* margin can be printed afterwards.

* Inject a differential voltage, then a differential current
alter vbreak_p acmag = 1
alter vbreak_n acmag = 1
alter vbreak_n acphase = 180
ac dec 40 1k 1g
let tv = -(v(dm_x_p) - v(dm_x_n)) / (v(dm_y_p) - v(dm_y_n))
set voltage_plot = $curplot
alter vbreak_p acmag = 0
alter vbreak_n acmag = 0
alter ibreak_p acmag = 1
alter ibreak_n acmag = 1
alter ibreak_n acphase = 180
ac dec 40 1k 1g
alter ibreak_p acmag = 0
alter ibreak_n acmag = 0

* Combine them as T = (Tv Ti - 1) / (Tv + Ti + 2)
let io = i(vbreak_n) - i(vbreak_p)
let ti = -io / (io + 2)
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac dm_crossover_hz when loop_db=0 fall=1
let dm_phase_deg = 1e6
meas ac dm_phase_deg find loop_deg when loop_db=0 fall=1
let dm_margin = 180 + dm_phase_deg
print dm_margin
if dm_margin > 360
  set dm_worst = "failed"
else
  if dm_margin < $dm_worst
    set dm_worst = "$&dm_margin"
  end
end

* Inject a common-mode voltage, then a common-mode current
alter vbreak_c acmag = 1
ac dec 40 1k 1g
let tv = -v(cm_x) / v(cm_y)
set voltage_plot = $curplot
alter vbreak_c acmag = 0
alter ibreak_c acmag = 1
ac dec 40 1k 1g
alter ibreak_c acmag = 0
let io = -i(vbreak_c)
let ti = -io / (io + 1)
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac cm_crossover_hz when loop_db=0 fall=1
let cm_phase_deg = 1e6
meas ac cm_phase_deg find loop_deg when loop_db=0 fall=1
let cm_margin = 180 + cm_phase_deg
print cm_margin
if cm_margin > 360
  set cm_worst = "failed"
else
  if cm_margin < $cm_worst
    set cm_worst = "$&cm_margin"
  end
end
