# kaycapsigma

kaycapsigma is a capacitance-to-digital front end for a wearable respiration and
pressure patch. It reads a differential capacitive sensor (2 pF a side,
+-0.5 pF at full scale) with a second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130 at 1.8 V, clocked at 512 kHz. Full scale maps
to a ones-density of 0.15 to 0.85. A TEST pin isolates the sensor pins and
switches in an on-chip capacitor pair, so that a tester can read two known
densities with no sensor attached.

This release holds the whole modulator at transistor level, judged at every
corner, with its first integrator drawn in Magic, checked by DRC and LVS, and
simulated from its extraction in every row. It is not signed off yet: the
sign-off of the modulator ends in SIGNOFF OPEN while the items in
signoff/pending stand. The real-number model and the sinc-cubed decimator are
not built yet; signoff/pending lists them.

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

Every figure below comes from the schematic, simulated by
`signoff run signoff/kaycapsigma.toml` (configuration kaycapsigma, which is also
the CI run) unless the row names another command.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| density at +0.25 pF (design 0.675) | 0.645 to 0.705 | 0.6682 | 0.6563 | 0.6952 |
| density at -0.5 pF | 0.12 to 0.18 | 0.1483 | | |
| supply power, clocking included | at most 160 uW | 55.5 uW | 38.9 uW | 81.4 uW |
| reference current from VREFP | | 6.4 uA | 6.7 uA | 6.0 uA |
| TEST, TPOL low, 5 mismatch samples | 0.73 to 0.77 | 0.7460 to 0.7499 | 0.7423 to 0.7540 | 0.7421 to 0.7538 |
| TEST, TPOL high, 5 mismatch samples | 0.23 to 0.27 | 0.2500 to 0.2540 | 0.2499 to 0.2540 | 0.2499 to 0.2577 |
| first OTA phase margin, differential | at least 60 deg | 84.7 deg | 86.3 deg | 84.2 deg |
| first OTA phase margin, common mode | at least 60 deg | 90.4 deg | 91.3 deg | 91.5 deg |
| second OTA phase margin, differential | at least 60 deg | 84.6 deg | 85.3 deg | 84.6 deg |
| second OTA phase margin, common mode | at least 60 deg | 88.7 deg | 89.2 deg | 88.7 deg |
| bias settling after a 1 us supply ramp | at most 20 us | 0.66 us | 0.71 us | 0.49 us |
| bias settling after a 100 us supply ramp | at most 20 us | 0 (settled within the ramp) | 0 | 0 |
| first OTA DC gain at zero output | at least 40 dB | 44.9 dB | 44.9 dB | 44.8 dB |
| first OTA gain flatness over +-0.3 V a side | at most 0.0015 | 0.00015 | 0.00012 | 0.00029 |

The supply power is judged at tt only, and the reference current is reported
apart from it. The full-scale runs also read the integrator outputs at the end
of each integrating phase. The largest settled v1 is 0.366 V a side and v2
0.629 V a side (tt, +0.5 pF, from `signoff sim`), and the first OTA's flatness
over 0.44 V a side misses at ff_hot (0.0025), as doc/measurements.md records. Every figure above comes from one run of `signoff run signoff/kaycapsigma.toml`,
made by `.ci/run` in a fresh clone, which ended in SIGNOFF OPEN with only the
rows in signoff/pending open. The planted fault that disconnects the bias
start-up device was caught: the bias never settled within the 80 us that the
bench counts, at every corner and ramp. The MOSFET count, the CPU time of a run and the switch
on-resistance sweep are in doc/measurements.md.

## Quick start

You need the SKY130 PDK in `$PDK_ROOT` and the sign-off tool `signoff`, which
judges every figure against the locked limits. Both commands below first run
scripts/setup.sh, as CI does, which installs whatever is missing of make,
patch, Python 3, ngspice, xschem and Magic from Debian's packages (as root or
through sudo). The benches were run with ngspice 45, and Debian 13 serves
ngspice 44.2 where no ngspice is installed. Only a run whose last line is
`SIGNOFF PASS` is signed off. While items stand in signoff/pending, the last
line reads `SIGNOFF OPEN` at best.

Run the whole modulator at the typical corner; it prints the density and the
supply power:

    make run

Run the measurement tests and `signoff run` on every configuration side by
side, which is what CI runs:

    make check

Draw the first integrator into build/layout (make run and make check do this
first), and render doc/integrator1_layout.png from it with KLayout's Python
module (`$PYTHON_EXE`):

    make layout
    make picture

Run each block's shortest bench and the modulator at the crossings of the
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
| benches/ | ngspice decks, one a sign-off bench, with the shared measurements in benches/measure |
| signoff/ | the configurations of the modulator and of the drawn first integrator, the copies of the locked limits and the pending list |
| tests/ | measurement tests with known answers, listed misses and the planted faults |
| crossings/ | the configuration of the crossing corners and the script that writes doc/crossings.md |
| scripts/setup.sh | the tool set-up that make and CI share |
| scripts/cpu_table.py | the CPU table of a sign-off run, for doc/measurements.md |
| doc/ | datasheet, design review, measurements, crossings, the layout picture and its script, and the notes on design failures |
