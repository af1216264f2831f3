# kaycapsigma

kaycapsigma is a capacitance-to-digital front end for a wearable respiration and
pressure patch. It reads a differential capacitive sensor (2 pF a side,
+-0.5 pF at full scale) with a second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130 at 1.8 V, clocked at 512 kHz. Full scale maps
to a ones-density of 0.15 to 0.85. A TEST pin isolates the sensor pins and
switches in an on-chip capacitor pair, so that a tester can read two known
densities with no sensor attached. A sinc-cubed decimator by 256 turns the
bit stream into 16-bit words at 2 kS/s.

This release holds the whole modulator at transistor level, judged at every
corner, with its first integrator drawn in Magic, checked by DRC and LVS, and
simulated from its extraction in every row. A real-number SystemVerilog model
of the modulator, with its parameters simulated from the transistors at each
corner, gives the in-band SNDR and THD over 65,536 samples, which ngspice
cannot reach. The decimator is SystemVerilog with a self-checking testbench,
a reset test in Icarus and a pass through the kit's stock OpenROAD flow. It
is not signed off yet: the sign-off of the modulator ends in SIGNOFF OPEN
while the items in signoff/pending stand. The datasheet (doc/datasheet.md)
is the user guide.

```
        VREFP VREFN VCM                                 bias --> VBN VBP
 EXC --+   +-----------+  XP XN  +-------------+  V1  +-------------+  V2  +------------+  BIT
 SNP --+-->| sampler1  |-------->| integrator1 |----->| integrator2 |----->| comparator |--+--> BS
 SNN --+   | CCM, test |<--------| OTA1, CINT1 |      | OTA2, CS2   |      | StrongARM, |  |
TEST TPOL  | pair, DAC1|  DP DN  | CFB1, CMFB  |      | CFB2, CMFB  |      | SR latch   |  |
           +-----^-----+         +-------------+      +------^------+      +------------+  |
                 +---------------------- BIT ----------------+-----------------------------+
 CLK --> clockgen --> P1 P1D P2 P2D and their complements
```

## Results

Every figure below comes from one run of `make check` in a fresh clone by
`.ci/run` (commit 2fd6792), which ran `signoff run signoff/kaycapsigma.toml`
and `signoff run signoff/integrator1.toml` side by side. In the kaycapsigma
rows the first integrator is simulated from its extracted layout
(capacitance only, its parallel fingers merged by make merged) and every
other cell from its schematic; signoff words these rows "on the schematic"
because the other cells are. The model rows come from the real-number model
with its parameters simulated from those netlists at the same corner. The
integrator1 rows come from its own configuration, which ended in SIGNOFF OPEN
because its row integrator1_pm holds on the bias schematic until the bias is
drawn. The row of the first OTA's margin on its schematic comes from
`signoff sim signoff/kaycapsigma.toml ota1_loop --schematic --corner
tt,ss_cold,ff_hot` (commit f1d5e42).

| figure | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| density at +0.25 pF (design 0.675) | 0.645 to 0.705 | extracted | 0.6682 | 0.6561 | 0.6874 |
| the same from the charge balance over the same cycles | | extracted | 0.6710 | 0.6557 | 0.6882 |
| peak SNDR in 1 kHz, 65,536 samples, mean noise of 16 seeds | at least 76 dB | model | | 86.5 dB | 85.5 dB |
| spread of one record's SNDR at the peak | | model | | 0.49 dB | 0.60 dB |
| THD at -6 dBFS, 101.6 Hz, noise off | at most -76 dBc | model | | -100.7 dBc | -101.4 dBc |
| in-band input noise in the 121 counted bins, estimate from .noise and kT/C | | model parameters | 16.4 aF | 15.6 aF | 17.3 aF |
| model against transistors, density at +0.25 pF (density_error) | at most 0.016 | model and extracted | 0.0037 | 0.0038 | 0.0079 |
| leak a cycle, transistors over model (model_leak) | 0.92 to 1.08 | model and extracted | 0.992 | 1.002 | 0.979 |
| first OTA phase margin, differential | at least 60 deg | extracted | 85.1 deg | 86.4 deg | 84.7 deg |
| | | schematic | 84.1 deg | 85.8 deg | 83.5 deg |
| first OTA phase margin in its own fixture (integrator1_pm), bias from its schematic | at least 60 deg | extracted | 85.1 deg | 86.4 deg | 84.7 deg |
| density at -0.5 pF | 0.12 to 0.18 | extracted | 0.1561 | | |
| supply power, clocking included | at most 160 uW | extracted | 55.5 uW | 39.4 uW | 82.2 uW |
| reference current from VREFP | | extracted | 6.4 uA | 6.7 uA | 6.1 uA |
| TEST, TPOL low, 5 mismatch samples | 0.73 to 0.77 | extracted | 0.7421 to 0.7460 | 0.7421 to 0.7462 | 0.7421 to 0.7460 |
| the same from the charge balance | | extracted | 0.7442 to 0.7452 | 0.7431 to 0.7457 | 0.7435 to 0.7447 |
| TEST, TPOL high, 5 mismatch samples | 0.23 to 0.27 | extracted | 0.2538 to 0.2579 | 0.2540 to 0.2579 | 0.2540 to 0.2579 |
| the same from the charge balance | | extracted | 0.2547 to 0.2564 | 0.2545 to 0.2559 | 0.2553 to 0.2569 |
| decision overlap (highest held v2 decided as a zero less the lowest decided as a one), +0.25 pF, -0.5 pF and 15 TEST runs | at most 3 mV | extracted | -0.26 and -1.75 mV, TEST -1.51 to +0.23 mV | -1.15 mV, TEST -1.06 to -0.25 mV | -0.44 mV, TEST -2.11 to +1.02 mV |
| cycles from a 1 us supply ramp to the steady common-mode envelopes, TEST high | at most 48 | extracted | 24 | 28 | 21 |
| TEST, TPOL low, first count after the 64-cycle wait from a 1 us supply ramp | 0.73 to 0.77 | extracted | 0.7422 | 0.7461 | 0.7461 |
| first OTA phase margin, common mode | at least 60 deg | extracted | 91.1 deg | 91.9 deg | 92.2 deg |
| second OTA phase margin, differential | at least 60 deg | extracted | 84.5 deg | 85.1 deg | 84.5 deg |
| second OTA phase margin, common mode | at least 60 deg | extracted | 88.7 deg | 89.2 deg | 88.7 deg |
| bias settling after a 1 us supply ramp | at most 20 us | | 0.66 us | 0.71 us | 0.49 us |
| bias settling after a 100 us supply ramp | at most 20 us | | 0 (settled within the ramp) | 0 | 0 |
| first OTA DC gain at zero output | at least 40 dB | extracted | 44.9 dB | 44.9 dB | 44.8 dB |
| first OTA gain flatness over +-0.3 V a side | at most 0.0015 | extracted | 0.00015 | 0.00012 | 0.00029 |
| first OTA gain flatness over +-0.38 V a side | at most 0.0015 | extracted | 0.00034 | 0.00024 | 0.00078 |
| the same at 1.62 V, and slow at 85 C | at most 0.0015 | extracted | | 0.00075 (85 C) | 0.00097 (1.62 V) |
| largest settled v1 a side, -0.5 pF | at most 0.316 V | extracted | 0.146 V | | |
| gap from P1D to P2, and from P2D to P1 | at least 10 ns | | 18.2 ns, 18.2 ns | 25.4 ns, 26.8 ns | 14.3 ns, 13.6 ns |
| advance of P1 over P1D, and of P2 over P2D | at least 5 ns | | 10.3 ns, 10.8 ns | 14.6 ns, 16.5 ns | 7.7 ns, 7.7 ns |
| time left in the comparator's window | at least 2 ns | | 14.7 ns | 21.4 ns | 10.8 ns |
| decimator testbench failures, 123 words | none | RTL, Icarus | 0 | | |
| unknown decimator outputs after reset | none | RTL, Icarus | 0 | | |
| decimator route violations | none | OpenROAD, sky130hd | 0 | | |
| decimator setup and hold slack, 5 % derate | at least 0 | OpenROAD, sky130hd | | 1535.2 ns, 1.09 ns (slow) | 1555.2 ns, 0.20 ns (fast) |
| area of the first integrator (integrator1.area_um2) | | layout | 58,523 um2 | | |
| wiring capacitance of the first integrator (integrator1.wiring_fF) | | layout | 2,469 fF | | |

The supply power is judged at tt only, and the reference current is reported
apart from it. The model's SNDR is taken from the mean noise power of 16
seeds at each level, and peaks at the top of its sweep (-0.5 dBFS); the
stretch rows (84 dB and -86 dBc) are met at both model corners. Every loop
bench (modulator, fullscale, testmode, powerup) runs at reltol=1e-3 with a
comb of breakpoints placed on its own clock edges, which only sets the time
step, and starts from a stated initial condition (the powerup bench from a
supply ramp). Each loop run prints the highest held v2 that it decided as a
zero less the lowest that it decided as a one, which a comparator with any
offset keeps small and a latch that keeps the old bit makes large. The
powerup run counts the cycles until the common modes lie within their steady
envelopes, and judges the tester's first count after the TEST procedure's
64-cycle wait. The full-scale run at +0.5 pF runs outside CI (make
fullscale-p050), and so does the overload recovery (make overload, the
datasheet's section "Overload recovery"). The first integrator's flatness is held over 0.38 V a side,
and two of those rows hold it at fast-hot and 1.62 V and with slow
transistors at 85 C, two crossings of the specification's ranges. The other
crossings are in doc/crossings.md. The kaycapsigma run ended in SIGNOFF OPEN
with only the items in signoff/pending open. Of the planted faults, the bias
start-up device disconnected, one CFB1 unit wired into CINT1, a comb stage
that adds, and the first OTA's tail drawn with two of its twelve units were
caught (bias_settle, LVS, logic_bench, and the model's thd at -63.3 and
-74.8 dBc at ss_cold and ff_hot).
The first OTA's loads drawn at L = 0.5 um were caught by its DC gain, but
not by the model's SNDR, which fell by about 3.6 dB and stayed above 76 dB;
signoff/pending lists that miss. The MOSFET count, the CPU time of every
bench, the settled swing and the switch on-resistance sweep are in
doc/measurements.md.

## Quick start

You need the SKY130 PDK in `$PDK_ROOT` and the sign-off tool `signoff`, which
judges every figure against the locked limits. Both commands below first run
scripts/setup.sh, as CI does, which installs whatever is missing of make,
patch, Python 3 with NumPy, ngspice, xschem, Magic, Icarus Verilog, Verilator
and Yosys from Debian's packages (as root or through sudo). OpenROAD (openroad
and sta) and its flow scripts in `$FLOW_HOME` must already be installed, as
the sign-off tool must. The benches were run with ngspice 45, and Debian 13
serves ngspice 44.2 where no ngspice is installed. Only a run whose last line is
`SIGNOFF PASS` is signed off. While items stand in signoff/pending, the last
line reads `SIGNOFF OPEN` at best.

Run the whole modulator at the typical corner; it prints the density, the
supply power, and the model's density on the same stimulus with its
difference from the transistors:

    make run

Run the measurement tests and `signoff run` on every configuration side by
side, which is what CI runs:

    make check

Draw the first integrator into build/layout (make run and make check do this
first), and render doc/integrator1_layout.png from it with KLayout's Python
module (`$PYTHON_EXE`):

    make layout
    make picture

Run the model at both model corners and plot its SNDR against input
amplitude and its spectrum at -6 dBFS into doc/ (matplotlib for the system
Python comes from Debian's package python3-matplotlib):

    make plots

Run the decimator's testbench and reset test, or its flow, on their own:

    bash tests/logic/run.sh
    bash flow/run.sh

Check that the merged netlist of the extracted first integrator, which every
row simulates, runs like Magic's own netlist (40 cycles at three corners),
measure the first integrator's extracted coupling from DP to XP and its
parts, or compare the bit-stream driver with and without junction areas:

    make merge-check
    make coupling
    make bs-driver

Run the full-scale bench at +0.5 pF with its swing and decision-overlap
rows, or measure the comparator's offset over five mismatch samples at each
corner for the datasheet (both outside CI):

    make fullscale-p050
    make comparator-offset

Press the sensor to +-0.6 and +-1 pF for 64 cycles and release it to +-0.25 pF, on
the transistors at tt and on the model at three corners, or sweep the second
OTA's input common mode at every corner (both outside CI):

    make overload
    make ota2-input

Run each block's shortest bench and the loop benches at the crossings of the
specification's ranges (slow and fast transistors against the other end of
the passives, supply or temperature), outside CI, and write doc/crossings.md
from the run:

    make crossings

## Pins

| pin | level | function |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V | supply |
| VREFP, VREFN | 1.4 V, 0.4 V | references, from the board |
| VCM | 0.9 V | common-mode level, from the board |
| CLK | 512 kHz | sampling clock; phase 1 while high |
| TEST | logic | high isolates EXC, SNP and SNN and selects the on-chip pair |
| TPOL | logic | test polarity: low gives density 0.75, high gives 0.25 |
| EXC | 0.4 to 1.4 V | sensor drive electrode |
| SNP, SNN | about 0.9 V | sensor sense electrodes |
| BS | logic | bit stream, one bit a clock cycle, set just after CLK rises |

## Files

| path | content |
|---|---|
| xschem/ | the six leaf cells as xschem schematics |
| spice/modulator.spice | the hand-written top level |
| layout/integrator1.tcl | the Magic script that draws the first integrator |
| model/ | the real-number SystemVerilog model, its parameter runs (parameters.py and decks/), the model bench, the agreement step of the modulator bench and the spectrum measure |
| rtl/decimator.sv | the sinc-cubed decimator |
| flow/ | the OpenROAD flow script of the decimator, its configuration and constraints |
| benches/ | ngspice decks, one a sign-off bench, with the shared measurements in benches/measure |
| signoff/ | the configurations of the modulator and of the drawn first integrator, the copies of the locked limits and the pending list |
| tests/ | measurement tests with known answers, listed misses, the model's checks, the decimator's testbench and reset test (tests/logic), and the planted faults |
| characterization/ | the configurations that only make targets run: the crossings (make crossings), the +0.5 pF full-scale run (make fullscale-p050), the merge check (make merge-check), the comparator offset (make comparator-offset), the overload recovery (make overload) and the second OTA's input range (make ota2-input) |
| scripts/setup.sh | the tool set-up that make and CI share |
| scripts/cpu_table.py | the CPU table of a sign-off run, for doc/measurements.md |
| scripts/merge_fingers.py | writes the merged netlist of the extracted first integrator (build/merged), one instance for each group of parallel fingers |
| scripts/merge_check.py | the script of make merge-check |
| scripts/crossings_report.py | writes doc/crossings.md from the run of make crossings |
| scripts/overload_table.py | prints the transistors' and the model's overload recovery side by side for make overload |
| scripts/comb_pair.py | writes and compares a loop deck with the placed comb and the same deck with an earlier commit's fixed comb |
| scripts/strobe_decisions.py | checks each decision of a saved loop run against v2 at P1's rise |
| scripts/dp_xp_coupling.py | make coupling: extracts copies of the first integrator's layout to split its DP to XP coupling |
| doc/ | datasheet, the model and decimator guides, design review, measurements, crossings, the layout picture and the model's plots with their scripts, and the notes on design failures |
