# Measurements

These figures come from the schematic of every block, with the first
integrator extracted from its layout where a section says so. Each one names
the command that made it. The configurations that only make targets run
(the crossings, the +0.5 pF full-scale run, the merge check and the
comparator offset) were moved into characterization/ after some of these
runs, and the commands name their present paths.

## Size

The whole modulator holds 221 MOSFETs in its schematics, within the budget of
300. The extracted first integrator lists every finger as a device, with its
dummies, so the simulated modulator holds 290 MOSFETs (94 of them in the
first integrator, against 25 in its schematic).

| cell | MOSFETs |
|---|---|
| bias | 10 |
| clockgen | 40 |
| sampler1 | 60 |
| integrator1 | 25 |
| integrator2 | 49 |
| comparator | 31 |
| bit-stream driver (kit cell sky130_fd_sc_hd__buf_2) | 6 |

The cells were counted with

    make netlist
    grep -cE "sky130_fd_pr__[np]fet" build/xschem/*.spice

and the six transistors of the kit's buf_2 netlist were added by hand.

## Simulation time

One 288-cycle run of the modulator bench (32 settling cycles and 256 counted
ones) had a budget of 3 CPU minutes, which the first circuit missed with
245 s at tt and 217 s at ss_cold (gear integration, the Sparse solver,
reltol=1e-3, 20 ns largest step). The earlier attempts with a larger time step
moved the density by up to 2 counts and were not kept:

| largest step | CPU time | density at +0.25 pF |
|---|---|---|
| 20 ns | 245 s | 0.6682 |
| 40 ns | 219 s | 0.6721 |
| 80 ns | 197 s | 0.6723 |
| 160 ns | 197 s | 0.6772 |

The attempts below were made on the tt deck that `signoff sim
signoff/kaycapsigma.toml modulator --corner tt` writes, run as
`/usr/bin/time -f %U ngspice -b run.sp` with one thread, and with the bit and
P1 saved (`ngspice -b -r`). A bit change counts as outside a decision when it
lies more than 5 ns before or 40 ns after P1 crosses half supply; the
comparator fires about 5 ns before that crossing. Runs made side by side are
compared with each other only, because the CPU time of the same deck moved by
up to a tenth with the load of the machine.

| netlist | integration and solver | CPU time | ones of 256 | bit changes outside a decision |
|---|---|---|---|---|
| schematic, a1 = 0.154 | gear, Sparse | 246.5 s | 171 | not read |
| schematic, a1 = 0.154 | gear, KLU | 191.3 s | 171 | 0 |
| schematic, a1 = 0.154 | gear, KLU, chgtol=1e-13 | 251.6 s (loaded machine) | 172 | 0 |
| extracted first integrator, a1 = 0.105 | gear, KLU | 298.2 s alone | 171 | not read |
| the same, four side by side | gear, KLU | 267.4 s | 171 | 0 |
| the same, four side by side | gear, KLU, bypass=1 | 212.4 s | 172 | 0 |
| the same, four side by side | trapezoidal, KLU | 162.2 s | 172 | 0 |
| the same, four side by side | trapezoidal, KLU, bypass=1 | 133.7 s | 171 | 7, mid-phase |

KLU took a fifth off with the same count, so it was kept. A larger charge
tolerance (chgtol=1e-13) took a third off a 40-cycle run, but the charge
tolerance was one of the settings that the bit's numerical jumps followed in
doc/failures/comparator-late-flip.md, so it was not kept. The extraction
lists every finger as a device, which added 31 % to the time of each point
(the same 10,678 accepted points in a 40-cycle run, 25.2 s of device
evaluation against 19.3 s). Device bypass takes a fifth off. The
trapezoidal rule needs 30 % fewer points, because Gear rejected 29 % of its
points at the switching edges, and took two fifths off with the count
unchanged and no bit change outside a decision. Together with bypass it
toggled the bit seven times in the middle of one phase 1, so that pair is
not used.

The trapezoidal rule with KLU was then run on the whole test-mode row, the
run that had shown the numerical bit jumps before, with 5 mismatch samples at
each corner, and on the clock and comparator benches (`signoff sim
signoff/kaycapsigma.toml testmode comparator clockgen --corner
tt,ss_cold,ff_hot --samples 5`). Every sample stayed inside both windows, and
the project's configuration now uses it. The CPU table below gives the time
of each bench in the CI run.

### Comparator decisions and the loop tolerance

The bit counts above were compared between settings, but not checked against
the comparator's input. In a 64-cycle run at reltol=1e-3 with the trapezoidal
rule, 8 of 63 decisions at -0.5 pF and 10 of 63 at +0.25 pF disagreed with
the sign of v2 by more than 5 mV, because one time step spanned the strobe
and the latch's regeneration (doc/failures/comparator-loop-steps.md, which
holds the table of the settings tried). At reltol=1e-4 none did. Breakpoints
every 0.25 ns around each strobe also cleared them, at the same cost, and
Gear integration, trtol=1, chgtol=1e-16 and reltol=3e-4 did not.

The modulator and fullscale benches therefore set reltol=1e-4 until the
time-step comb below replaced it, and each loop bench printed
decisions_wrong, the count of decisions in its counted window that disagreed
with the sign of v2 by more than 5 mV. Rows decisions_p025, decisions_m050
and decisions_p050 held it at zero. A 288-cycle run then took about 445 s
against 138 s. The testmode bench, 15 runs of 576 cycles, stayed at
reltol=1e-3 to keep CI within its time (at 1e-4 one sample took 885 to 927 s,
and the 15 samples alone would take about 230 CPU minutes). Its counts move
by up to three (0.012) against the tighter runs, as the table below shows,
and the sample at ff_hot that read 0.7345, one count above the window, reads
0.7462 at 1e-4. It printed decisions_wrong without a row.

| run | reltol | TPOL low | TPOL high | decisions_wrong |
|---|---|---|---|---|
| modulator, +0.25 pF, tt | 1e-3 | 0.6718 | | not read |
| modulator, +0.25 pF, tt | 1e-4 | 0.6718 | | 0 |
| testmode, tt, sample 1 | 1e-3 | 0.7462 | 0.2500 | not read |
| testmode, tt, sample 1 | 1e-4 | 0.7499 | 0.2540 | not read |
| testmode, tt, sample 2 | 1e-3 | 0.7382 | 0.2538 | not read |
| testmode, tt, sample 2 | 1e-4 | 0.7460 | 0.2540 | not read |
| testmode, ff_hot, sample 2 | 1e-3 | 0.7345 | 0.2540 | not read |
| testmode, ff_hot, sample 2 | 1e-4 | 0.7462 | 0.2540 | not read |

All 15 test-mode samples were then run at reltol=1e-4 with the decision
count, in a copy of commit f1d5e42 whose configuration sets reltol=1e-4
(`signoff sim signoff/kaycapsigma.toml testmode --corner tt,ss_cold,ff_hot
--samples 5 -j 8`, 2,225 s of wall time and 15,452 CPU seconds on 8 cores,
about 1,000 to 1,180 s a run). TPOL low read 0.7421 to 0.7501 at tt, 0.7421
to 0.7499 at ss_cold and 0.7345 to 0.7423 at ff_hot, and TPOL high 0.2538 to
0.2579 everywhere, all inside their windows. decisions_wrong read 0 to 9 of
544 decisions a run (9, 0, 0, 9 and 8 at ss_cold; 6, 0, 0, 5 and 1 at tt; 3,
0, 0, 1 and 5 at ff_hot), against 64 to 150 at reltol=1e-3 in the CI run.
Those runs were not examined decision by decision. The measure reads v2 in
the middle of phase 1, and v2 moves by up to 8.7 mV there from its value at
the strobe (64 cycles at reltol=1e-4), so a decision near zero can count
although it was right. The ff_hot sample 2, which read 0.7462 in the earlier
copy at 1e-4, reads 0.7423 here: the extra source of the decision gate moves
the time steps, and the count moves by one or two, as a 256-cycle count can.

The 1e-3 rows come from the CI run of commit ab80f77 and the 1e-4 rows from
`signoff sim signoff/kaycapsigma.toml modulator testmode --corner tt` and
`signoff sim signoff/kaycapsigma.toml testmode --corner ff_hot --samples 5`
with the configuration's reltol set to 1e-4 in a copy, stopped after the
samples shown. Those copies were made before the decision count was added.

### Time-step comb of the loop benches

The modulator, fullscale and testmode benches run at the configuration's
reltol=1e-3 with the trapezoidal rule, and each places a comb of breakpoints
on its own clock edges. The comb only sets the time step. It is two PWL
sources (benches/step_comb.spice), each on a node of its own through 1 kOhm,
connected to nothing of the circuit. Around P1's rise its corners lie 0.1 ns
apart from 2 ns before to 3 ns after the edge, and 0.5 ns apart on to 4 ns
either side. The StrongARM evaluates and regenerates within 1.5 ns of the
edge, and the edge moves by up to 1.5 ns with the bit pattern after the
cycle where it is read (doc/failures/comb-edge-spread.md).
Around P1DB's fall they lie 1 ns apart over 4 ns either side, with the edge
midway between two. Every loop bench also starts from a stated condition
(benches/start.spice): the latch holds a zero, both integrators' summing
nodes and the first integrator's outputs start at VCM, v2 at +10 mV, and the
common-mode feedback's storage nodes near rest (section "Start of the loop
benches").

Each bench places the comb in its .control block (benches/place_comb.spice).
A short transient of three cycles reads P1's rise and P1DB's fall through
half supply in the third cycle, as times from the start of CLK's rise. The
bench sets the comb's parameters with alterparam and reloads the circuit
with reset, reads the edges again with the comb on them, places it again,
and runs the counted transient once (three transients in the log). The run
keeps its mismatch sample across the resets. The first reading is only as
good as its steps (1.5 ns across P1's rise at ff_hot), and the second is good
to a few picoseconds. The counting measures run in the .control block after
the counted transient, on the saved vectors, so none of them runs after a
short transient and no figure needs may_fail. The edges printed as
comb_p1_at_ns and comb_p1db_at_ns are the following (schematic, extracted
first integrator, the runs of the next sections):

| run | P1's rise | P1DB's fall |
|---|---|---|
| modulator, tt | 32.83 ns | 49.31 ns |
| modulator, ss_cold | 46.33 ns | 71.20 ns |
| modulator, ff_hot | 25.02 ns | 37.17 ns |
| fullscale at -0.5 pF, tt | 32.72 ns | 49.18 ns |
| testmode, tt, samples 1 and 2 | 32.52 and 32.32 ns | 49.02 and 48.72 ns |
| testmode, ss_cold, samples 1 and 2 | 45.58 and 46.16 ns | 70.35 and 71.18 ns |

A short transient with its reset took 1.5 s and 0.16 s at tt (`rusage` in
a copy of the tt deck with the first placed comb below), so the placement
costs about 3 s of a run of about 190 s.

The final placed comb (commit 124c750, with the start of v2 at +10 mV) was
compared with the fixed comb on short runs of 96 cycles (32 settling, 64
counted) of the modulator at each CI corner and 128 cycles of testmode
sample 1 at ss_cold. The fixed comb's decks are the benches of commit
ca33411, which have the fixed comb and the storage nodes' start, with the
same start of v2 written in. Each pair was written by `python3
scripts/comb_pair.py write RUN.sp modulator FOLDER 32 64 ca33411` from the
deck that `signoff sim signoff/kaycapsigma.toml modulator --corner
tt,ss_cold,ff_hot --at count=8 -j 3` writes, and for testmode with 32 and 32
from the deck of `signoff sim signoff/kaycapsigma.toml testmode --corner
ss_cold --samples 2 --at count=4 -j 2`. The eight runs ran side by side on
one thread each as `/usr/bin/time -f %U ngspice -b -r old.raw old.sp` and
`ngspice -b new.sp`, and were read by `python3 scripts/comb_pair.py compare
FOLDER 1 95` (1 127 for testmode). The time is ngspice's user CPU.

| run | bits that differ | decisions against v2 at the strobe, fixed and placed comb | user CPU, fixed and placed comb | ratio |
|---|---|---|---|---|
| modulator, tt, 96 cycles | 26, from cycle 15 | 5 (at -1.95 to +4.71 mV) and 1 (at +0.16 mV) | 86.0 s, 79.8 s | 0.93 |
| modulator, ss_cold, 96 cycles | none | none | 79.2 s, 76.4 s | 0.96 |
| modulator, ff_hot, 96 cycles | none | none | 87.3 s, 81.6 s | 0.94 |
| testmode, ss_cold, sample 1, 128 cycles | none | 5 and 5, the same cycles | 103.0 s, 97.7 s | 0.95 |

At ss_cold and ff_hot and in the test-mode sample every bit is the same. At
tt the fixed comb decided cycle 15 against +4.71 mV of v2 and four more
cycles against 1.89 to 4.56 mV of either sign, so its stream left the
placed comb's, which decided only cycle 52 against +0.16 mV, within the
comparator's hysteresis. Both streams hold 63 ones. The test-mode decisions
against v2 lie at +0.34 to +8.06 mV, where the sample's comparator offset
puts its threshold. The 0.1 ns corners that the overlap check called for
cost most of what the placed window saves: the final comb takes 0.93 to 0.96
of the fixed comb's CPU, against 0.79 to 0.87 for the comb of commit 1d3a3a0
below, whose fine corners spanned 2 ns.

The same comparison with the start that held v2 at zero (both sides at VCM)
gave the same result at ff_hot and in the test-mode sample, and at ss_cold
differed in cycles 1 to 4, where the first decision fell on v2 of 0.00 mV,
and again in cycles 84 to 89 with no decision against v2 in either stream
(doc/failures/first-decision-at-zero.md).

#### Comparison with the comb of commit 1d3a3a0

That comb had its 0.1 ns corners from 0.5 ns before to 1.5 ns after P1's
rise, with v2 starting at zero. It was compared the same way, against the
fixed comb of commit 8298e59.

| run | bits that differ | decisions against v2 at the strobe, fixed and placed comb | user CPU, fixed and placed comb | ratio |
|---|---|---|---|---|
| modulator, tt, 96 cycles | 10, all in the settling cycles 9 to 29 | 3 and 1 | 78.4 s, 63.9 s | 0.81 |
| modulator, ss_cold, 96 cycles | none | 2 and 2, the same cycles | 73.7 s, 60.7 s | 0.82 |
| modulator, ff_hot, 96 cycles | none | none | 81.5 s, 71.3 s | 0.87 |
| testmode, ss_cold, sample 1, 128 cycles | none | 8 and 8, the same cycles | 104.1 s, 81.8 s | 0.79 |

#### Earlier placed combs

The comb of commit 1d3a3a0 had its 0.1 ns corners from 0.5 ns before to
1.5 ns after P1's rise. Its clean runs read -1.65, -2.01 and -1.97 mV
(modulator at tt, ss_cold and ff_hot), -0.93 mV (fullscale at tt) and
-2.30 mV (fullscale at +0.5 pF), and its test-mode runs -1.53 to +0.72 mV
except sample 2 at tt, +14.85 mV (doc/failures/comb-edge-spread.md). Its
runs took 184 to 205 s (modulator and fullscale) and 348 to 404 s (testmode,
5,573 s in all), four side by side.

The first placed comb, at commit e237ae2, had its corners 0.5 ns apart from
4 ns before to 4 ns after P1's rise, with one corner on the edge, and the
first reading alone. Its short runs against the fixed comb (the same
commands) took 0.66 to 0.69 of the fixed comb's CPU, with the counted bits
the same at tt and ss_cold. At ff_hot the first decision, on +0.001 mV,
went the other way, and the streams differed from cycle 1. Its clean runs
read decision overlaps of +1.60, -0.33 and -0.78 mV (modulator at tt,
ss_cold and ff_hot), -0.91 mV (fullscale at tt) and -2.35 mV (fullscale at
+0.5 pF, `make fullscale-p050`), but its test-mode runs read up to +10.17 mV
at tt (Test-mode runs with the comb, below). The same corners with the edge
midway between two, run from the working copy and not committed, read
+2.51, -0.33, +5.19 and +11.37 mV on the clean runs. Copies of two of these
runs, read by `python3 scripts/comb_pair.py compare`, show that the steps
decide a few millivolts of v2 either way with 0.5 ns corners:

| copy | comb | overlap | decisions against v2 in the counted cycles | step across P1's crossing | user CPU |
|---|---|---|---|---|---|
| testmode, tt, sample 2, 200 cycles | first placed (corner on the edge) | +5.28 mV | 6, at -3.8 to -6.1 mV | 0.128 ns | 104 s |
| the same | edge midway between corners | -4.57 mV | none | 0.015 ns (median) | 108 s |
| the same | 0.25 ns apart, corner on the edge | -4.65 mV | none | 0.070 ns | 118 s |
| the same | fixed comb of commit 8298e59 | -4.59 mV | none | 0.069 ns | 165 s |
| the same | first placed, reltol=1e-4 | -0.67 mV | 2, at -0.7 and -2.6 mV, above the sample's threshold | 0.024 ns | 206 s |
| fullscale, tt, 100 cycles | edge midway between corners | +10.66 mV | 3 | 0.094 ns | 57 s |
| the same | final (0.1 ns from -0.5 to +1.5 ns) | -6.41 mV | none | 0.050 ns | 64 s |
| the same | fixed comb of commit 8298e59 | -6.49 mV | 1, at -1.10 mV | 0.088 ns | 87 s |
| the same | edge midway, reltol=1e-4 | -12.86 mV | none | 0.034 ns | 113 s |

Each copy took its corner, sample and cells from the run's deck, with only
the comb (or reltol) changed, and the runs of a group ran side by side. The
test-mode sample's comparator has its threshold near -3 mV (the copy at
reltol=1e-4 reads -3.36 and -2.69 mV on either side), so a decision against
the sign of v2 between -3 mV and zero is right there. The
held v2 of a copy at reltol=1e-4 follows another trajectory, so its overlap
differs although it decides every cycle with v2. doc/failures/comb-phase.md
gives the cause.

#### The fixed comb (earlier)

Until commit 8298e59 each loop bench included one fixed comb. Its corners
lay 0.5 ns apart from 22 to 48 ns after each rise of CLK, over P1's rise
(24.5 to 46.8 ns at the three corners and the four crossings, from the
clockgen bench), and 1 ns apart from 48 to 74 ns, over the rest of P1DB's
fall (36.5 to 71.6 ns). At ss_cold P1 rose under 1 ns from the end of the
dense window, and mismatch and the step pattern move the edges by up to
1.8 ns (the design review's finding N6, Review of the trusted figures), so
the comb is now placed on each run's edges.

The fixed comb's settings were compared on the 288-cycle modulator run at tt
and +0.25 pF (extracted first integrator, merged fingers). Each run is a copy of the deck
that `signoff sim signoff/kaycapsigma.toml modulator --corner tt` writes,
changed only in its step setting and in the nodes that it saves, run as
`ngspice -b -r run.raw run.sp` on one thread with `set filetype=ascii`, four
runs side by side. `python3 scripts/strobe_decisions.py run.raw 32 288` then
reads each counted cycle's bit in the middle of phase 1 against v2 at P1's
crossing of half supply. The time is ngspice's total analysis time.

| step setting | ngspice time | ones of 256 | decisions against v2 | largest v2 of those | beyond 40 mV | step across P1's rise |
|---|---|---|---|---|---|---|
| reltol=1e-3, no comb | 131 s | 173 | 35 | 361 mV | 30 | 3.84 ns |
| reltol=1e-4, no comb | 344 s | 172 | 1 | 0.05 mV | 0 | 0.033 ns |
| comb 1 ns apart from 20 to 78 ns | 226 s | 172 | 6 | 14.1 mV | 0 | 0.218 ns |
| comb 0.5 ns apart from 20 to 54 and 66 to 78 ns | 264 s | 172 | 1 | 0.78 mV | 0 | 0.106 ns |
| comb 0.5 ns apart from 22 to 48 ns and 1 ns apart to 74 ns (used) | 249 s | 172 | 6 | 3.35 mV | 0 | 0.107 ns |
| step sensor on P1 and P1DB, no comb | 146 s | 174 | 35 | 361 mV | 31 | 3.84 ns |

The fixed comb cost 1.90 times the bare reltol=1e-3 run and 0.72 times
reltol=1e-4. The 1 ns comb and the step sensor are described in
doc/failures/comb-pitch.md. The modulator bench itself, at commit a0c6352
(`signoff sim signoff/kaycapsigma.toml modulator --corner tt`, 254 s), read a
density of 0.6719 and a charge balance of 0.6709, with no wrong decision
outside the decision band of the time. The six decisions of that comb that
went against v2 all lay within 3.4 mV of zero.

### Decision overlap

Each loop bench judges its decisions against its own threshold
(benches/measure/decisions.spice). A hold of its own samples v2 from 16 to
20 ns after each rise of CLK, before the earliest strobe, and each counted
cycle's bit is read with the held v2 in the middle of phase 1. A noiseless
comparator with any offset splits v2 at one threshold, so every bench prints
the highest held v2 that it decided as a zero (decision_zero_max_mv), the
lowest that it decided as a one (decision_one_min_mv), and the first less
the second (decision_overlap_mv). Every decision is checked, and the
comparator's offset moves the threshold without moving the overlap. The
overlap is negative when one threshold splits the run. It can be positive
by the comparator's hysteresis and kickback and by the drift of v2 between
the hold and the strobe, which acts on both sides of the threshold. A step
that spans the strobe keeps the old bit far from the threshold, as in
doc/failures/comb-pitch.md (13.1 mV). A run with no decision of one kind has
no threshold and prints an error in place of the figures. Every bench also
prints decision_drift_mv, the largest change of v2 after the hold while P1
is below a tenth of the supply, up to 47 ns after CLK rises.

The clean runs, without mismatch, were made first, with the comb of commit
124c750 (schematic, extracted first integrator), by `signoff sim
signoff/kaycapsigma.toml modulator --corner tt,ss_cold,ff_hot -j 3` and
`signoff sim signoff/kaycapsigma.toml fullscale --corner tt`, side by side:

| run | highest zero | lowest one | overlap | drift | density |
|---|---|---|---|---|---|
| modulator, +0.25 pF, tt | -0.76 mV | +0.89 mV | -1.65 mV | 0.50 mV | 0.6719 |
| modulator, +0.25 pF, ss_cold | -0.28 mV | +0.04 mV | -0.33 mV | 0.74 mV | 0.6562 |
| modulator, +0.25 pF, ff_hot | -1.01 mV | +0.81 mV | -1.82 mV | 0.31 mV | 0.6874 |
| fullscale, -0.5 pF, tt | -0.59 mV | -0.27 mV | -0.32 mV | 0.96 mV | 0.1563 |

In the CI run of commit 2fd6792, whose start holds v2 at +10 mV, the clean
runs read -0.26, -1.15 and -0.44 mV (modulator at tt, ss_cold and ff_hot)
and -1.75 mV (fullscale at tt), and the 15 test-mode runs -2.11 to
+1.02 mV, every one within the bound below.

One threshold splits every clean run. The rows decision_overlap_p025,
decision_overlap_m050, testmode_decision_overlap and, outside CI,
decision_overlap_p050 hold the overlap at 3 mV: the largest clean overlap,
-0.3 mV, with 3.3 mV of margin. The margin holds what a comparator that
follows v2 can reach: its hysteresis (1.1 mV at most in the offset runs
below) and the drift of v2 before the strobe on both sides (2 x 1.0 mV at
most in the clean runs). 3 mV lies under 6.5 mV, half of the failure's
13 mV. The reviewers read +2.4 mV on a copy of the modulator run at tt with
the fixed comb (the design review's finding Q1, Review of the orders for
the loop checks and the chopped mode), and the earlier placed combs read up
to +11.37 mV (Time-step comb of the loop benches, above). The +0.5 pF
full-scale run (`make fullscale-p050`) read -2.30 mV with the comb of commit
1d3a3a0, and -4.93 mV at commit ecd0acc with the final comb and the start of
v2 at +10 mV (highest zero -2.87 mV, lowest one +2.06 mV, drift 0.90 mV,
density 0.8439, charge balance 0.8418, settled v1 0.139 V a side, row
v1_swing_p050 met, 3.4 minutes of user CPU). A clean run can read the figure
negative, and signoff fails a negative figure that meets a lone max unless
the bench lists it in as_printed, so the loop benches list it.

The known-answer cases check the measure (tests/make_decision_cases.py
writes them, `python3 tests/run_tests.py` runs them). A clean threshold at
+8 mV reads an overlap of -4 mV (decisions_known), and v2's nodes swapped
read +300 mV (decisions_swapped). A bit kept against -13.1 mV among clean
decisions reads +11.1 mV (decisions_kept_bit), above the bound. A drift of
1.5 mV after the hold reads decision_drift_mv = 1.5 (decisions_drift). A run
with no zero (decisions_one_kind) and a run with no v2n node
(decisions_no_node) must fail. The check decision_overlap_bound reads
the rows' bounds from signoff/kaycapsigma.toml and checks that the kept bit
lies above them and the clean threshold below.

#### Comparator offset

The comparator_offset bench gives the datasheet's comparator offset (`make
comparator-offset`, which runs `signoff sim characterization/comparator_offset.toml
comparator_offset --corner tt,ss_cold,ff_hot --samples 5 -j 4`, schematic).
It strobes the comparator every 100 ns with ideal P1 and P1DB, through the
35 kOhm and 0.79 pF of the comparator bench, while the input ramps from -45
to +45 mV and back at 0.5 mV a strobe. The offset is the mean of the input
at the first one on the way up and at the first zero on the way down.

| corner | offsets of samples 1 to 5 | mean | standard deviation | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| tt | -11.75, 8.25, -4.25, 16.75, 2.25 mV | 2.25 mV | 11.0 mV | -30.8 mV | 35.3 mV |
| ss_cold | -12.75, 8.75, -4.00, 18.00, 0.50 mV | 2.10 mV | 11.8 mV | -33.3 mV | 37.5 mV |
| ff_hot | -10.00, 7.50, -5.00, 13.00, 7.50 mV | 2.60 mV | 9.7 mV | -26.4 mV | 31.6 mV |

The two trip points of a sample lie 0.07 to 1.09 mV apart (hysteresis_mv),
within about two steps of the ramp. The 15 runs took 329 s of ngspice time,
and the stretch row comparator_offset prints the largest limit, 37.51 mV
against 38 mV. The loop benches do not use this figure.

#### The decision band (earlier)

Until commit 8298e59 a decision counted as wrong only when the held v2 lay
outside a band of 40 mV: the largest mean plus three standard deviations of
the comparator offset above (37.5 mV at ss_cold) plus 2.5 mV for the drift
of v2. The rows held the count of wrong decisions at zero. The band was
replaced because it also held the modulator runs, which have no mismatch, so
the kept bit of doc/failures/comb-pitch.md (13.1 and 14.1 mV) passed, and it
left a third of the decisions unchecked (59.8 % lay outside it in a
modulator run at tt, 66.5 and 67.4 % in two test-mode samples at ss_cold).
These are the design review's findings N1 and N5 (Review of the trusted
figures). The drift read 0.54, 0.74 and 0.30 mV in the fixed comb's
modulator runs at tt, ss_cold and ff_hot, and 1.09 and 1.43 mV in its
full-scale runs at tt (-0.5 and +0.5 pF).

### Test-mode runs with the comb

All 15 test-mode runs were made with the comb of commit 124c750, by `signoff
sim signoff/kaycapsigma.toml testmode --corner tt,ss_cold,ff_hot --samples 5
-j 4` (schematic, extracted first integrator). These are the runs of rows
test_high, test_low and testmode_decision_overlap. Each run is 576 cycles,
and its time runs from the start of ngspice to the last write of its log,
four runs side by side on an otherwise idle machine. The charge balance
(density_high_balance and density_low_balance) is the density that the
input balances over the same cycles, free of the residue that the window
leaves on v1 (benches/measure/balance.spice).

| corner | sample | TPOL low | its balance | TPOL high | its balance | highest zero | lowest one | overlap | drift | P1's rise | run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.7462 | 0.7453 | 0.2617 | 0.2564 | +8.16 mV | +9.25 mV | -1.09 mV | 0.68 mV | 32.53 ns | 402 s |
| tt | 2 | 0.7423 | 0.7449 | 0.2577 | 0.2555 | -2.79 mV | -2.13 mV | -0.67 mV | 0.63 mV | 32.32 ns | 406 s |
| tt | 3 | 0.7425 | 0.7443 | 0.2540 | 0.2548 | +1.09 mV | +2.22 mV | -1.13 mV | 0.75 mV | 32.85 ns | 400 s |
| tt | 4 | 0.7425 | 0.7446 | 0.2579 | 0.2556 | -8.85 mV | -8.83 mV | -0.02 mV | 0.68 mV | 31.97 ns | 412 s |
| tt | 5 | 0.7425 | 0.7443 | 0.2539 | 0.2551 | -0.36 mV | +0.47 mV | -0.82 mV | 0.68 mV | 32.15 ns | 407 s |
| ss_cold | 1 | 0.7460 | 0.7455 | 0.2579 | 0.2560 | +8.07 mV | +9.05 mV | -0.99 mV | 0.93 mV | 45.70 ns | 399 s |
| ss_cold | 2 | 0.7460 | 0.7451 | 0.2540 | 0.2553 | -6.73 mV | -5.45 mV | -1.28 mV | 0.89 mV | 46.18 ns | 387 s |
| ss_cold | 3 | 0.7423 | 0.7444 | 0.2540 | 0.2545 | +1.53 mV | +1.98 mV | -0.45 mV | 0.87 mV | 46.82 ns | 398 s |
| ss_cold | 4 | 0.7425 | 0.7450 | 0.2538 | 0.2550 | -8.86 mV | -8.16 mV | -0.71 mV | 0.88 mV | 46.49 ns | 426 s |
| ss_cold | 5 | 0.7423 | 0.7445 | 0.2540 | 0.2548 | +0.72 mV | +0.62 mV | +0.09 mV | 0.95 mV | 46.30 ns | 435 s |
| ff_hot | 1 | 0.7423 | 0.7448 | 0.2540 | 0.2568 | +9.78 mV | +9.08 mV | +0.70 mV | 0.42 mV | 24.81 ns | 449 s |
| ff_hot | 2 | 0.7423 | 0.7443 | 0.2577 | 0.2560 | -0.35 mV | -0.51 mV | +0.17 mV | 0.37 mV | 24.58 ns | 451 s |
| ff_hot | 3 | 0.7423 | 0.7436 | 0.2540 | 0.2553 | +1.16 mV | +2.28 mV | -1.12 mV | 0.43 mV | 24.99 ns | 447 s |
| ff_hot | 4 | 0.7460 | 0.7439 | 0.2577 | 0.2559 | -9.46 mV | -8.75 mV | -0.71 mV | 0.32 mV | 24.99 ns | 453 s |
| ff_hot | 5 | 0.7425 | 0.7437 | 0.2540 | 0.2558 | +1.80 mV | +3.49 mV | -1.69 mV | 0.38 mV | 25.09 ns | 430 s |

One threshold splits every run (overlap -1.69 to +0.70 mV), and the thresholds
lie between -9.5 and +9.8 mV, where each sample's comparator offset puts
them. The counts read 0.7423 to 0.7462 and 0.2538 to 0.2617, inside both windows,
and their balances 0.7436 to 0.7455 and 0.2545 to 0.2568. The balance sits
towards 0.5 on both sides, near the 0.0055 that the design review's finding
M4 (Review of the drawn core and the model) gives for the leak, the charge
injection and the extracted DP to XP coupling. The 15 runs took 6,304 s
(105 CPU minutes), 387 to 453 s a run.

The comb of commit 1d3a3a0 (0.1 ns corners from 0.5 ns before to 1.5 ns
after P1's rise, the same command) read -1.53 to +0.72 mV in 14 runs, and
+14.85 mV in sample 2 at tt, which missed the row: about 40 of its 544
decisions lay in a 15 mV zone where the bit went either way, with no
pattern in the previous bit. A 200-cycle copy of that run with the bit's internal nodes saved read
+19.06 mV (-0.80 mV at reltol=1e-4), and every decision went at P1's rise,
none at P1DB's fall (1 ns or 0.1 ns corners there gave the same bits). In this sample P1 rises 31.05
or 32.4 ns after the start of the cycle, by the bit pattern, and the third
cycle, where the placement reads it, gave 32.32 ns. The 0.1 ns corners then
lie from 31.8 to 33.8 ns, so about half the decisions are taken with the
0.5 ns corners (a step of 0.13 ns across P1's rise). The modulator runs move
P1's rise by 0.06 to 0.33 ns after their first cycles, and test-mode
sample 1 at ss_cold by 0.7 ns. The copy with the 0.1 ns corners laid from
2 ns before to 1.5 ns after the edge read -4.59 mV in 130 s (139 s with the
comb of commit 1d3a3a0). The comb of commit 124c750 lays them from 2 ns before to 3 ns after the
edge (doc/failures/comb-edge-spread.md).

The first placed comb (commit e237ae2, the same command) read overlaps of
+0.10, +9.38, +3.91, +7.83 and +10.17 mV at tt, -0.77, -2.06, -0.64, -0.75
and -0.59 mV at ss_cold, and +0.13, +0.20, +0.96, +1.81 and +1.20 mV at
ff_hot, with counts and balances within a count of those above, in 4,515 s
of user CPU (284 to 347 s a run).

The 15 runs were first made with the fixed comb and the band, at commit
3bda229, by `signoff sim signoff/kaycapsigma.toml testmode --corner
tt,ss_cold,ff_hot --samples 5 -j 4`. They held the rows test_high, test_low
and testmode_decisions, the count of wrong decisions outside the band. The
time is ngspice's total analysis time of the run, four runs side by side.

| corner | sample | TPOL low | its balance | TPOL high | its balance | decisions_wrong | decision_drift_mv | ngspice time |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.7460 | 0.7451 | 0.2540 | 0.2563 | 0 | 2.96 mV | 553 s |
| tt | 2 | 0.7423 | 0.7449 | 0.2577 | 0.2555 | 0 | 2.23 mV | 554 s |
| tt | 3 | 0.7462 | 0.7441 | 0.2540 | 0.2548 | 0 | 2.32 mV | 549 s |
| tt | 4 | 0.7425 | 0.7446 | 0.2579 | 0.2556 | 0 | 2.05 mV | 539 s |
| tt | 5 | 0.7425 | 0.7443 | 0.2539 | 0.2551 | 0 | 2.40 mV | 559 s |
| ss_cold | 1 | 0.7460 | 0.7455 | 0.2540 | 0.2559 | 0 | 2.99 mV | 534 s |
| ss_cold | 2 | 0.7460 | 0.7451 | 0.2540 | 0.2553 | 0 | 2.55 mV | 530 s |
| ss_cold | 3 | 0.7423 | 0.7444 | 0.2540 | 0.2545 | 0 | 0.95 mV | 554 s |
| ss_cold | 4 | 0.7425 | 0.7450 | 0.2538 | 0.2550 | 0 | 2.06 mV | 537 s |
| ss_cold | 5 | 0.7423 | 0.7445 | 0.2540 | 0.2548 | 0 | 1.95 mV | 539 s |
| ff_hot | 1 | 0.7423 | 0.7448 | 0.2579 | 0.2569 | 0 | 2.32 mV | 584 s |
| ff_hot | 2 | 0.7423 | 0.7443 | 0.2577 | 0.2560 | 0 | 2.23 mV | 589 s |
| ff_hot | 3 | 0.7423 | 0.7436 | 0.2540 | 0.2553 | 0 | 2.13 mV | 596 s |
| ff_hot | 4 | 0.7425 | 0.7441 | 0.2579 | 0.2560 | 0 | 1.87 mV | 597 s |
| ff_hot | 5 | 0.7385 | 0.7437 | 0.2538 | 0.2557 | 0 | 2.51 mV | 601 s |

No decision outside the band went against v2 in any run. The counts read
0.7385 to 0.7462 and 0.2538 to 0.2579, inside both windows, and their
balances 0.7436 to 0.7455 and 0.2545 to 0.2569. The balance sits 0.0045 to
0.0069 from the design values 0.75 and 0.25, towards 0.5 on both sides, near
the 0.0055 that the design review's finding M4 (Review of the drawn core and
the model) gives for the leak, the charge injection and the extracted DP to
XP coupling. It spreads less than the count, whose 256-cycle window carries
up to a count of residue on v1. The 15 runs took 8,415 s of ngspice time
(140 CPU minutes), 530 to 601 s a run.

### CPU of the loop runs

CI's loop runs are the three modulator runs, the full-scale run at -0.5 pF
and the 15 test-mode runs. With the placed comb their times are as follows, from the start of ngspice to the last write of
its log, four runs side by side on an otherwise idle machine. The modulator
and fullscale runs were made by `signoff sim signoff/kaycapsigma.toml
modulator --corner tt,ss_cold,ff_hot -j 3` beside `signoff sim
signoff/kaycapsigma.toml fullscale --corner tt` at commit 124c750, and the
test-mode runs are those above. Each run's own `rusage` line gives the counted transient alone
(195, 195, 212 and 196 s for the first four), so the placement, the parsing
and the measures add about 6 s a run.

| bench | runs | corners | time a run | in all |
|---|---|---|---|---|
| modulator | 3 | tt, ss_cold, ff_hot, 288 cycles | 201 s, 201 s, 217 s | 618 s |
| fullscale | 1 | tt at -0.5 pF, 288 cycles | 202 s | 202 s |
| testmode | 15 | 5 mismatch samples at each corner, 576 cycles | 387 to 453 s | 6,304 s |
| all loop runs | 19 | | | 7,124 s (119 CPU minutes) |

The modulator's agreement step (about 74 s a run) is not included. The
+0.5 pF full-scale run (`make fullscale-p050`, outside CI) took 200 s. The
short runs side by side (Time-step comb of the loop benches) put the final
comb at 0.93 to 0.96 of the fixed comb's CPU, and the comb of commit 1d3a3a0
at 0.79 to 0.87. The figures below were taken
on a machine that was running other jobs, so the two tables differ by more
than the combs do.

With the fixed comb their ngspice time was as follows. The test-mode runs
are the fixed comb's runs above (commit 3bda229). The others were made at
commit a0c6352 by `signoff sim signoff/kaycapsigma.toml modulator --corner
tt` (and `--corner ss_cold`, `--corner ff_hot`) and `signoff sim
signoff/kaycapsigma.toml fullscale --corner tt`.

| bench | runs | corners | ngspice time a run | in all |
|---|---|---|---|---|
| modulator | 3 | tt, ss_cold, ff_hot, 288 cycles | 254 s, 310 s, 269 s | 833 s |
| fullscale | 1 | tt at -0.5 pF, 288 cycles | 266 s | 266 s |
| testmode | 15 | 5 mismatch samples at each corner, 576 cycles | 530 to 601 s | 8,415 s |
| all loop runs | 19 | | | 9,514 s (159 CPU minutes) |

That is 280 s for each 288 cycles, against a budget of about 260 s, so the
loop runs stand about 9 CPU minutes over their 150. The modulator's
agreement step (about 74 s a run) is not included. These runs were made four
side by side on a machine that was running other jobs too; CI runs eight at
a time with the flow and the parameter runs, which made the same runs take
up to 1.6 times longer in the CI run below. The comparator offset runs
(324 s) and the +0.5 pF full-scale run are outside CI.

## Merged fingers of the extracted first integrator

Magic lists every finger of the drawn first integrator as a device of its
own, and its dummies too (94 MOSFETs against the schematic's 25, and 40 MIM
units with both plates on VSS). `make merged` writes
build/merged/integrator1.spice from Magic's netlist with
scripts/merge_fingers.py: each group of parallel fingers becomes one
instance of one finger's size repeated by m (mult set alike, so that the kit
scales its mismatch to the whole device), and the shorted dummies are
dropped. Every other capacitor of the extraction is kept. The kaycapsigma
configuration names that file as integrator1's extracted netlist, and
signoff's pex and LVS checks accepted it (2,469 fF of wiring, 109 devices
and 19 ports, `signoff run --only lvs,pex` on a copy of
signoff/integrator1.toml that names it). The first integrator's own
configuration keeps Magic's netlist.

`make merge-check` runs the modulator at +0.25 pF for 40 cycles from a
determinate start on both netlists at each corner, with reltol=1e-4, and
compares the bit and v1 and v2 3 ns before every clock edge (bench
merge_check of characterization/merge_check.toml, run by scripts/merge_check.py):

| corner | bits differing of 41 | largest v1 difference | largest v2 difference | CPU, merged over Magic's |
|---|---|---|---|---|
| tt | 0 | 0.012 mV | 0.060 mV | 0.740 |
| ss_cold | 0 | 0.003 mV | 0.023 mV | 0.739 |
| ff_hot | 0 | 0.036 mV | 0.313 mV | 0.738 |

The schematic's nf form was tried first and drifted at ss_cold
(doc/failures/merged-nf-threshold.md).

## Switch on-resistance

`make switch-sweep` sweeps the level that each transmission-gate size passes
from 0.4 to 1.4 V, with 1 uA through the gate and its gates at the rails. The
largest resistance over the sweep was the same as over the 0.6 to 1.2 V band.

| gate (nfet and pfet lvt, L = 0.35 um) | ss_cold, 1.62 V | ff_hot at 1.62 V |
|---|---|---|
| 5 um | 3.30 kOhm | 1.72 kOhm |
| 10 um | 1.59 kOhm | 0.83 kOhm |
| 20 um | 0.79 kOhm | 0.42 kOhm |

Every size stays under the 4 kOhm limit.

## Settled swing at full scale

The fullscale bench reads v1 and v2 once a cycle, in an 8 ns gate that ends
3 ns before CLK rises, at the end of the integrating phase. Each figure is the
largest settled output a side (half the differential output) over the 256
counted cycles. With a1 = 0.154 (CINT1 = 26 U) v1 reached 0.366 V a side at
tt and +0.5 pF on the schematic, beyond the flat range of the first OTA at
fast-hot (doc/failures/ota1-flat-range.md), so a1 is now 0.105 (CINT1 = 38 U).
The figures below come from the extracted first integrator with every other
cell from its schematic, by

    signoff sim signoff/kaycapsigma.toml fullscale --corner tt,ss_cold,ff_hot --at dcap=-0.5p,0.5p -j 3

with Gear integration and KLU.

| input | corner | density | v1 a side | v2 a side |
|---|---|---|---|---|
| -0.5 pF | tt | 0.1602 | 0.285 V | 0.585 V |
| -0.5 pF | ss_cold | 0.1837 | 0.211 V | 0.368 V |
| -0.5 pF | ff_hot | 0.1250 | 0.266 V | 0.546 V |
| +0.5 pF | tt | 0.8400 | 0.266 V | 0.548 V |
| +0.5 pF | ss_cold | 0.8087 | 0.220 V | 0.329 V |
| +0.5 pF | ff_hot | 0.8789 | 0.262 V | 0.584 V |

The same tt runs with the trapezoidal rule
(`signoff sim signoff/kaycapsigma.toml fullscale --corner tt --at dcap=-0.5p,0.5p`),
read 0.311 V at -0.5 pF (density 0.1641) and 0.298 V at +0.5 pF (0.8437).
All of these ran at reltol=1e-3, where some decisions went the wrong way,
and the swings below this paragraph are larger than the circuit's for that
reason. At reltol=1e-4, with no wrong decision, v1 read 0.138 V a side at
-0.5 pF (density 0.1561) and 0.148 V at +0.5 pF (0.8437), and v2 0.097 V and
0.115 V (tt, `signoff sim signoff/kaycapsigma.toml fullscale --corner tt`).
With the time-step comb that the bench now uses, and no decision outside the
band against v2, v1 reads 0.146 V a side at -0.5 pF (density 0.1561, charge
balance 0.1581) and 0.160 V at +0.5 pF (0.8439, 0.8418), and v2 0.109 V and
0.142 V. The -0.5 pF run is CI's (`signoff sim signoff/kaycapsigma.toml
fullscale --corner tt` at commit a0c6352, 266 s of ngspice time). The +0.5 pF run holds only
rows of the project's own (v1_swing_p050 and decisions_p050), so it left CI
and is made by `make fullscale-p050` (characterization/fullscale_p050.toml, 279 s). The
settled v1 takes levels 17 mV apart. In the trapezoidal -0.5 pF run at
reltol=1e-3 its mean was -0.072 V,
the level that the second integrator's feedback holds, its standard deviation
0.078 V, and 0.311 V is one sample of 256, the next being 0.294 V. The
largest settled value thus moves by a level or two with the numerics. The
first OTA's flatness is held over 0.38 V a side, 1.22 times 0.311 V, and the
swing rows hold v1 at 0.316 V, the flat range over 1.2, which left that
run less than one level of margin. v2 settles well above the plan's 0.225 V a
side; the plan accepts clipping of v2 beyond full scale, and no row bounds it.

| corner | flatness over 0.38 V a side | over 0.40 V a side |
|---|---|---|
| tt | 0.00034 | 0.00042 |
| ss_cold | 0.00024 | 0.00029 |
| ff_hot | 0.00078 | 0.00109 |
| ff_hot at 1.62 V | 0.00097 | 0.00132 |
| ss_cold at 85 C | 0.00075 | 0.00098 |
| ff_hot_rc_high at 1.62 V | 0.00107 | 0.00158 |

They were made with
`signoff sim signoff/kaycapsigma.toml ota1_dc --corner tt,ss_cold,ff_hot --at swing=0.38,0.40`,
the same with `--corner ff_hot --at vdd=1.62,swing=0.38,0.40` and
`--corner ss_cold --at temp=85,swing=0.38,0.40`, and
`signoff sim characterization/crossings.toml ota1_dc --at swing=0.38,0.40` at the four
crossings, on the extracted first integrator. Over 0.40 V the fast, hot
crossing with high resistors and capacitors misses at 1.62 V, so the range
stops at 0.38 V.
The crossings are in doc/crossings.md.

## Clock phases

The clockgen bench drives CLK through 100 Ohm with 5 ns edges into the clock
generator, loaded with kit transistors of the sizes of every switch gate that
the phases drive, the comparator, and 50 fF of estimated wire on each phase.
Each gap runs from the later closing edge of one transmission-gate phase to
the earlier opening edge of the next, at half supply. Each advance runs from
the later closing edge of P1 (or P2) to the earlier closing edge of P1D (or
P2D). The figures come from the schematic, by
`signoff sim signoff/kaycapsigma.toml clockgen --corner tt,ss_cold,ff_hot -j 2`.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gap from P1D to P2 | at least 10 ns | 18.2 ns | 25.4 ns | 14.3 ns |
| gap from P2D to P1 | at least 10 ns | 18.2 ns | 26.8 ns | 13.7 ns |
| advance of P1 over P1D | at least 5 ns | 10.2 ns | 14.7 ns | 7.8 ns |
| advance of P2 over P2D | at least 5 ns | 10.7 ns | 16.5 ns | 7.7 ns |

## Comparator decision window

The comparator bench drives the comparator through 35 kOhm with 0.79 pF to
ground on each input, which stands for the second integrator's output in
phase 1. Those values are the largest of an ac run of the modulator core held
in phase 1 (33 to 35 kOhm a side below 1 MHz, 2.0 to 2.4 kOhm at 100 MHz at
the three corners). That run is not kept as a bench. The clocks come from the
clock generator with the loads of the clockgen bench, and BIT and BITB drive
the kit transistors of the DAC decode and the bit-stream buffer. The inputs
are 10 mV and 0.2 mV of both signs, each 0.2 mV decision after a 10 mV one of
the other sign. The figure is the least time from a decision (the later of
BIT and BITB at half supply) to the fall of P1DB, which closes the SR latch,
from the schematic, by
`signoff sim signoff/kaycapsigma.toml comparator --corner tt,ss_cold,ff_hot -j 2`.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| time left in the window, 10 mV | at least 2 ns | 14.8 ns | 22.0 ns | 10.9 ns |
| time left in the window, 0.2 mV | at least 2 ns | 14.6 ns | 21.4 ns | 10.8 ns |

With mismatch the comparator's offset exceeds 0.2 mV in some samples, and the
bench then finds no decision for the 0.2 mV input: 2 of 5 samples at tt and at
ss_cold and 1 of 5 at ff_hot, seen in
`signoff sim signoff/kaycapsigma.toml comparator --corner tt,ss_cold,ff_hot --samples 5`.
The row decision_left is judged without mismatch, as the decision time of the
latch itself.

## Coupling of DP to XP in the first integrator

The extraction of the first integrator puts 11.50 fF from DP to XP and the
same from DN to XN, across CFB1. About 9.1 to 9.6 fF of it is the count of
metal4 over metal3 through the MIM top plate that the failure note "Plates
extracted 4.7 % large" describes, and about 2 fF is real wiring. Every
figure in this section comes from `make coupling`, which reads the drawn
layout (build/layout/integrator1.gds) and runs Magic on copies of it.

XP reaches each of its two CFB1 plates through the kit's via3 strip, so a
metal4 strip about 2.6 um wide lies over DP's metal3 bottom plate down the
13.2 um plate, inside the top plate: 66.3 um2 with 63.1 um of edge for the
two plates. No other metal of XP lies over DP, and no metal of DP lies over
XP. The two nets run side by side within 2 um only where XP's metal3 leaves
the foot of one plate and where DP's metal4 climbs 15 um beside the other.

Magic's sky130A rules give metal4 over metal3 84.03 aF/um2 and 70.52 aF/um
of edge, and they order the MIM plane after metal5, so the top plate shields
nothing. That gives 10.0 fF for the two strips. In the real structure the top
plate lies between the strip and the bottom plate at the strip's own
potential, so the strip adds nothing to the MIM model's own capacitance.
Magic's own figures on changed copies agree.

| copy extracted | DP to XP |
|---|---|
| as drawn | 11.50 fF |
| the MIM plane placed between metal3 and metal4 in a copy of the rules | 2.40 fF |
| the metal4 and via3 of the strips over CFB1 erased | 1.90 fF |

No drawing of the first integrator alone makes the extraction right. A top
plate can be reached only through via3 inside it, and the bottom plate lies
under all of it, so every unit carries the count, and a narrower strip only
trades area for edge. The test pair is still a schematic and carries none,
so the count moves the TEST densities about 0.0035 towards 0.5 at ff_hot, of
the 0.0042 that the design review measured for the whole coupling. The next
issue draws the sampler with the test pair's two difference units exactly
like CFB1's units (the strip, the stubs and the neighbours), so that the
count acts on both alike, as the silicon has it on neither.

The route between the sampler and the first integrator is not drawn, and
spice/modulator.spice carries 1.5 fF a side from DP to XP and from DN to XN
for it. Magic gives two 600 um metal3 wires 0.5 um wide 18.5 fF of coupling
at 2 um apart (0.031 fF/um), 8.2 fF at 5 um, and none at 8 um (its side
halo) or across a grounded wire between them. The estimate takes DP and DN
beside XP and XN for 50 um at 2 um, with the DAC switches at the first
integrator's end. A lone wire of the route has 52.9 fF to the substrate,
within the route's 60 fF to ground.

## Power-up at the crossings

`make crossings` ran the powerup bench at the four crossings (schematic, with
the first integrator extracted). It read 21, 25 and 38 cycles at
ss_hot_low_vdd, ff_hot_low_vdd and ss_cold_rc_low, and 64 of its 64 cycles at
ff_hot_rc_high. The same bench run for 160 cycles (`signoff sim
characterization/crossings.toml powerup --corner ff_hot_rc_high,ff_hot --at
cycles=160 -j 2`) shows why. At ff_hot_rc_high all three common modes lie
within 2 mV of rest by cycle 25, but from cycle 60 the second OTA's
summing-node common mode, which only the charge on its plates sets, swings
to -20 mV and then +20 mV with the test-mode bit pattern, and stays within
5 mV of rest only after cycle 102. At ff_hot the second integrator's output
common mode swings by about 5 mV about its rest through the whole run, so the
160-cycle count reads 44 against 20 in the 64-cycle run. Neither swing
reaches the differential path to first order, but the count cannot tell such
a swing from a slow start. signoff/pending lists the crossing.

## Power-up read against the steady envelope

The powerup bench ramps the supply, the references and VCM over 1 us with
TEST high and TPOL low, then runs 320 cycles with the loop benches' comb:
the TEST procedure's 64-cycle wait and the tester's first 256-cycle count.
Each cycle's common modes are read at the end of phase 2. The steady
envelope of each common mode is its range over the last third of the run
(cycles 215 to 320), widened by 2 mV, and the count is the last cycle
outside the envelopes before the first 32 cycles wholly inside them. A run
whose last third still drifts gives no figure. The bench places the loop
benches' comb on its own clock edges in a short run of three cycles after
the ramp. The figures below are from the extracted first integrator with
every other cell from its schematic, by

    signoff sim signoff/kaycapsigma.toml powerup modulator --corner tt,ss_cold,ff_hot -j 4

at commit 285fd9f, with the overload runs beside them (eight runs on eight
cores).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cycles to the steady envelopes (row powerup_settle, at most 48) | 24 | 28 | 21 |
| first count after the 64-cycle wait (row test_high_first, 0.73 to 0.77) | 0.7422 | 0.7461 | 0.7461 |
| ones of that count | 190 of 256 | 191 | 191 |
| summing-node common mode's envelope, from VCM | -8.15 to -4.79 mV | -6.35 to -6.24 mV | +0.20 to +3.28 mV |
| first integrator's output common mode's envelope | +0.33 to +1.10 mV | +1.78 to +1.91 mV | -4.03 to -2.11 mV |
| second integrator's output common mode's envelope | -5.32 to +0.95 mV | +0.50 to +0.68 mV | -11.30 to -6.35 mV |
| largest later reading beyond an envelope and its margin | none | 2.33 mV | none |
| summing-node common mode, lowest and highest from the first CLK edge | 0.333 to 1.207 V | 0.355 to 1.243 V | 0.333 to 1.126 V |
| load gates LG1 and LG2 at the end of the run | 0.621 to 0.622 V | 0.382 to 0.384 V | 0.867 to 0.869 V |
| comb placed on P1's rise and P1DB's fall | 31.31 and 47.77 ns | 46.12 and 70.49 ns | 25.02 and 37.15 ns |
| time of the run, from its deck to its log's last line | 226 s | 209 s | 209 s |

The three runs took 644 s of wall time on one core each, against 93 s for
the 64-cycle runs without the comb in the CI run of commit a71d84a, so the
bench stays in CI. With the fixed comb of commit 8298e59 (the first cut of
this measure, `signoff sim signoff/kaycapsigma.toml powerup --corner
tt,ss_cold,ff_hot -j 3`, recorded at commit d7b32c9) the same bench read 25, 27 and 21
cycles, the same first counts, and took 683 s. The lowest summing-node
common mode comes within half a cycle of the first CLK edge and the highest
in cycle 6. Read at the end of phase 2, the summing nodes sit at 0.483,
0.475 and 0.492 V after cycle 1 (the run recorded at commit d7b32c9), and at every
later cycle within the second OTA's input range below (from 0.683 V after
cycle 2 at ss_cold).

The first count of this measure took the last cycle outside the envelopes
over the whole run, and read 188 cycles at tt (27 and 21 at the others),
because the test-mode pattern moved the second integrator's output common
mode by about 5 mV at cycles 116, 162 and 186 and the last third held no
such state (doc/failures/powerup-rare-states.md). Such a reading lay
3.38 mV beyond its widened envelope at tt with the fixed comb, and 2.33 mV
at ss_cold with the placed comb (later_beyond_mv). The crossings have not
been rerun with the new count, so the crossing's 64 (above) still stands in
signoff/pending.

## Input range of the second OTA

`make ota2-input` holds the second integrator in phase 2, drives its summing
nodes from sources at a common mode swept from 0.3 to 1.5 V in 10 mV steps,
and holds its output common mode as the switched-capacitor feedback does in
steady state (load gates at VBP plus the output common-mode error). At each
point an operating point gives the tail, and an AC point at 10 Hz the
differential gain at the drains. The range is where the gain stays at least
0.9 of its value at VCM and the tail transistor's drain voltage stays above
its saturation voltage (schematic of the bias and the second integrator,
characterization/ota2_input.toml).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| differential gain at VCM | 44.9 dB | 44.9 dB | 44.8 dB |
| tail voltage at VCM | 0.331 V | 0.291 V | 0.374 V |
| tail's drain voltage over its saturation voltage at VCM | 0.180 V | 0.171 V | 0.180 V |
| tail current at VCM | 5.87 uA | 4.68 uA | 7.64 uA |
| input range | 0.68 to 1.15 V | 0.69 to 1.21 V | 0.68 to 1.10 V |
| gain at the range's ends | 45.2 and 44.1 dB | 45.2 and 44.0 dB | 45.2 and 43.9 dB |
| summing-node common mode of the power-up run | 0.333 to 1.207 V | 0.355 to 1.243 V | 0.333 to 1.126 V |

The bottom of the range is set by the tail leaving saturation at every
corner, and the top by the gain, as the input pair's drains near triode.
Below the range the gain holds (45.1 dB at 0.5 V at tt), because the pair
stays in weak inversion, but the tail current falls, to 2.36 uA at 0.5 V
and 0.14 uA at 0.34 V at tt, so the second OTA is slow and nearly off at the
start's lowest point. The start goes beyond the range at both ends at every
corner: about 0.35 V below it for a cycle or two, and up to 0.06 V above it
within a phase near cycle 6. No row holds the range, because the start
crosses it. The start still settles within the powerup count above.

## Start of the loop benches

benches/start.spice, which every loop bench includes, now also starts the
common-mode feedback's storage nodes. From a plain operating point the load
gates LG1 and LG2 and the plates that phase 2 joins to them (CSB) float, and
leakage left them near 0.90 V at tt. The powerup bench's last cycle puts
them at 0.621, 0.383 and 0.868 V at tt, ss_cold and ff_hot, 1.18, 1.24 and
1.11 V below VDD, so they start at VDD - 1.18 V, within 0.07 V of rest at
every corner. Rest follows VBP (0.620 V at tt) and moves with mismatch too,
which benches cannot share, so a stated value near rest was taken. The
sensing plates (CSAP, CSAN) start at VCM, where the outputs rest.

The modulator bench now prints each figure below over its first and last 32
counted cycles (time averages, common modes from VCM). The new start is
`signoff sim signoff/kaycapsigma.toml modulator --corner tt` at commit
454a908 (229 s of ngspice time). The earlier start is the same run's deck
with the new initial conditions taken out, run alone under `ngspice -b` with
signoff's settings (234 s of user CPU). Both use the extracted first
integrator.

| figure | new start, first 32 | new start, last 32 | earlier start, first 32 | earlier start, last 32 |
|---|---|---|---|---|
| first integrator's output common mode | +5.118 mV | +5.116 mV | +5.119 mV | +5.117 mV |
| second integrator's output common mode | +11.205 mV | +11.193 mV | +11.205 mV | +11.196 mV |
| v1, mean | 0.0726 V | 0.0754 V | 0.0698 V | 0.0751 V |
| v1, rms | 0.0985 V | 0.1035 V | 0.0957 V | 0.0989 V |
| LG1 | 0.62163 V | 0.62163 V | 0.62163 V | 0.62163 V |
| LG2 | 0.62152 V | 0.62152 V | 0.62152 V | 0.62152 V |

| figure | new start | earlier start |
|---|---|---|
| density at +0.25 pF (row density_p025) | 0.6682 (171 of 256) | 0.6719 (172) |
| charge balance over the same cycles | 0.6710 | 0.6709 |
| decisions against v2 outside the band (row decisions_p025) | 0 | 0 |
| decision drift before the strobe | 0.56 mV | 0.54 mV |
| supply power | 55.50 uW | 55.60 uW |
| model density and its difference (row model_agreement) | 0.6719, 0.0037 | not run |

The first 32 counted cycles read like the last with either start, within
0.01 mV on the output common modes and 0.01 mV on the load gates, and v1's
mean and rms differ by less than the bit pattern moves them between
windows. The 32 settling cycles had already taken the old start's load gates
to rest. The new start moved one bit of the count and left the charge
balance within 0.0001. The decision-overlap figure of the other branch's
decision measure was not run here.

The CI run of commit 2fd6792, whose start also holds v2 at +10 mV, read
the same windows at every corner (first 32 against last 32 counted cycles):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| first integrator's output common mode | +5.113, +5.117 mV | +5.400, +5.302 mV | +3.292, +3.289 mV |
| second integrator's output common mode | +11.197, +11.201 mV | +9.089, +8.276 mV | +8.468, +8.460 mV |
| v1, mean | 0.0727, 0.0755 V | 0.0673, 0.0669 V | 0.0804, 0.0786 V |
| LG1 | 0.62163, 0.62163 V | 0.38392, 0.38392 V | 0.86720, 0.86720 V |

At ss_cold the second integrator's output common mode differs by 0.81 mV
between the windows, within the few millivolts that the bit pattern moves it
in steady operation (the powerup bench's envelopes), and the load gates
start and end at rest.

The other loop benches were run with the new start too, from the extracted
first integrator: `signoff sim signoff/kaycapsigma.toml testmode --corner
tt,ss_cold,ff_hot --samples 2 -j 3` (two mismatch samples a corner, 440 to
490 s a run) and `signoff sim signoff/kaycapsigma.toml
fullscale --corner tt` (253 s). The other three test-mode samples
were not run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| TEST, TPOL low (row test_high) | 0.7423, 0.7460 | 0.7421, 0.7499 | 0.7421, 0.7423 |
| its charge balance | 0.7449 to 0.7452 | 0.7450 to 0.7455 | 0.7443 to 0.7446 |
| TEST, TPOL high (row test_low) | 0.2540, 0.2579 | 0.2540, 0.2577 | 0.2577, 0.2578 |
| its charge balance | 0.2557 to 0.2563 | 0.2551 to 0.2559 | 0.2560 to 0.2568 |
| decisions against v2 outside the band (row testmode_decisions) | 0 | 0 | 0 |

The -0.5 pF run read density 0.1563 (row density_m050_tt), charge balance
0.1583, v1 0.160 V a side (row v1_swing_m050), v2 0.143 V a side and no
decision against v2 outside the band (row decisions_m050), with a decision
drift of 1.45 mV. Every row of these runs is met.

## Overload recovery

`make overload` presses the sensor to +0.6, -0.6, +1 and -1 pF for 64 cycles
and releases it to +0.25 pF (or -0.25 pF), 288 cycles in all, with the loop
benches' start and comb (benches/overload.spice, its one parameter press
signed). Each sensor side is a fixed capacitor plus the step through a
switch (ngspice sw, 10 Ohm on, 1 TOhm off). On the side whose capacitance
falls at release the switch opens, and on the other it closes, in the middle
of phase 1 of cycle 64, when the sensor charges to its reference through
2 kOhm in a few ns. Each cycle's bit is read in phase 2 and v1 and v2 at its
end. The reference is the same run's density over its last 128 cycles. The
recovery is the first cycle after the release from which every 32-cycle
window lies within 1.5 counts of the reference: one count, and half a count
because a window's count is whole and the reference's is not. Windows of a
steady run lie up to 1.25 counts from their mean, so a bound of one count
read steady windows at ss_cold and ff_hot as unrecovered
(doc/failures/overload-window-count.md). The largest v1 and v2 are
differential and taken from cycle 32 on, after the start, and again after
the release.

The model runs the same stimulus (model/overload.py, the harness's
step_cycle and step_offset), with its parameters simulated at each corner as
the modulator bench's agreement step does. The runs are `make overload` at
commit 285fd9f, with the comb placed on each run's clock edges: the
transistors (extracted first integrator) at tt by `signoff sim
characterization/overload.toml overload --corner tt --at
press=0.6p,-0.6p,1p,-1p -j 4`, four side by side, and the model by `signoff
sim characterization/overload.toml overload_model --corner tt,ss_cold,ff_hot
-j 3`. The table is the output of `python3 scripts/overload_table.py`, which
make overload prints.

| run | density pressed | reference density | recovery (cycles) | largest v1 | largest v2 | largest v1 after release | largest v2 after release |
|---|---|---|---|---|---|---|---|
| transistors, tt, +0.6 pF | 0.9048 | 0.6719 | 0 | 0.311 V | 0.305 V | 0.239 V | 0.159 V |
| transistors, tt, -0.6 pF | 0.1111 | 0.3281 | 0 | 0.291 V | 0.227 V | 0.234 V | 0.167 V |
| transistors, tt, +1 pF | 0.9841 | 0.6719 | 30 | 1.176 V | 1.736 V | 1.129 V | 1.736 V |
| transistors, tt, -1 pF | 0.0159 | 0.3281 | 36 | 1.176 V | 1.736 V | 1.129 V | 1.736 V |
| model, tt, +0.6 pF | 0.9048 | 0.6719 | 0 | 0.304 V | 0.283 V | 0.227 V | 0.148 V |
| model, tt, -0.6 pF | 0.0794 | 0.3203 | 0 | 0.286 V | 0.255 V | 0.235 V | 0.154 V |
| model, tt, +1 pF | 0.9841 | 0.6719 | 36 | 1.165 V | 1.720 V | 1.165 V | 1.720 V |
| model, tt, -1 pF | 0 | 0.3281 | 36 | 1.165 V | 1.720 V | 1.165 V | 1.720 V |
| model, ss_cold, +0.6 pF | 0.8730 | 0.6484 | 0 | 0.260 V | 0.157 V | 0.224 V | 0.146 V |
| model, ss_cold, -0.6 pF | 0.1587 | 0.3516 | 0 | 0.273 V | 0.175 V | 0.273 V | 0.175 V |
| model, ss_cold, +1 pF | 1 | 0.6562 | 28 | 1.221 V | 1.772 V | 1.221 V | 1.772 V |
| model, ss_cold, -1 pF | 0.0159 | 0.3438 | 28 | 1.221 V | 1.772 V | 1.221 V | 1.772 V |
| model, ff_hot, +0.6 pF | 0.9683 | 0.6953 | 0 | 0.256 V | 0.789 V | 0.242 V | 0.171 V |
| model, ff_hot, -0.6 pF | 0.0476 | 0.3047 | 0 | 0.248 V | 0.989 V | 0.248 V | 0.166 V |
| model, ff_hot, +1 pF | 1 | 0.6953 | 33 | 1.107 V | 1.623 V | 1.107 V | 1.623 V |
| model, ff_hot, -1 pF | 0.0159 | 0.3047 | 33 | 1.107 V | 1.623 V | 1.107 V | 1.623 V |

At +-0.6 pF the loop stays stable, so the density is back within the bound
from the first window after the release, on the transistors and on the
model at every corner. The pressed density counts cycles 1 to 63. At ff_hot,
where the MIM capacitors are at their low end and CFB1 with them, 0.6 pF
lies near the top of the loop's range, and v2 reaches 0.8 to 1.0 V
differential while pressed (the largest v2 after release is 0.17 V). At
+-1 pF both integrators clip (v1 at about 1.18 V and v2 at about 1.74 V
differential, both outputs near the rails), the stream is all ones or all
zeros but for a few cycles, and the loop takes 30 and 36 cycles on the
transistors and 28 to 36 in the model to return. The model recovers within
6 cycles of the transistors at tt. An earlier run of the same transistor
decks with the fixed comb of the loop checks' first cut (commit 0e55597)
read 29 and 30 cycles at +-1 pF and the same 0 at +-0.6 pF, so the count
moves by a few cycles with the step pattern. For context, the model at tt
with other presses (`python3 model/overload.py --again FOLDER --over P` at
commit ca33411, whose script took one press as --over) recovered in 0 and 9 cycles at
0.7 pF (positive and negative), 21 at 0.8 pF, 34 and 27 at 0.9 pF and 29 at
1.2 pF.

## Bit-stream driver

The kit's buf_2 netlist, which drives BS, has no junction areas. A copy with
areas for 0.29 um of diffusion beside each gate was run beside it into the
tester's 5 pF, by `make bs-driver`, from the schematic.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| more supply charge with junction areas | 0.036 % | 0.032 % | 0.021 % |
| later rising edge | 0.016 ns | 0.020 ns | 0.008 ns |
| later falling edge | 0.012 ns | 0.019 ns | 0.008 ns |

The bit is set just after CLK rises and read while CLK is low, so the kit's
netlist is kept.

## Model noise over many seeds

The model bench averages the signal and noise power of 16 records a level,
each with its own seed, and every corner draws its own 16 seeds. The figures
below are model figures, with parameters simulated from the extracted first
integrator and the schematics of the other cells, from `signoff sim
signoff/kaycapsigma.toml model --corner tt,ss_cold,ff_hot -j 1`. The
one-seed row comes from the same command on commit 844b0e8, before the
change, and the CPU row from a run of one corner at a time under
`/usr/bin/time -v`, three corners side by side.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| peak SNDR, mean noise power of 16 seeds (row sndr) | 85.96 | 86.46 | 85.54 | dB |
| level at the peak | -0.5 | -0.5 | -0.5 | dBFS |
| spread of one record's SNDR at the peak (standard deviation) | 0.65 | 0.49 | 0.60 | dB |
| lowest record at the peak | 84.94 | 85.48 | 84.49 | dB |
| SNDR at -3 dBFS, 16 seeds | 83.53 | 84.04 | 83.16 | dB |
| SNR at -3 dBFS from the noise estimate in the same 121 bins | 83.70 | 84.12 | 83.22 | dB |
| in-band noise estimate, 121 bins | 16.35 | 15.57 | 17.27 | aF rms |
| THD at -6 dBFS, noise off (row thd) | -101.11 | -100.67 | -101.41 | dBc |
| SNDR at -6 dBFS, noise off | 96.52 | 94.98 | 96.93 | dB |
| peak SNDR of the one-seed bench (seed 1 at every corner) | 87.74 | 88.25 | 86.95 | dB |
| user CPU of the bench, one corner a run | 66.4 | 64.7 | 73.7 | s |

The three corners in one run took 214.7 s of user CPU against 199.0 s for
the one-seed bench, run beside it on the same machine, so the 16 seeds cost
about 5 s more a corner (8 %). The 129 records (8 levels of 16 and the
noise-off record) take about 16 s a corner, and building only the record
harness with Verilator, and the leak run with Icarus, saves about 10 s of the
one-seed bench's two Verilator builds.

## Planted faults of the model rows

Each fault was applied to a copy of the project with `patch -p1`, built with
`make netlist layout merged`, and run with `signoff sim
signoff/kaycapsigma.toml model --corner ss_cold,ff_hot -j 2`. The copy with
the small tail also passed `signoff run signoff/integrator1.toml --only lvs`.

| copy | corner | peak SNDR, 16 seeds | THD at -6 dBFS | leak_ratio | user CPU of both corners |
|---|---|---|---|---|---|
| clean | ss_cold | 86.46 dB | -100.67 dBc | 1.0018 | 139.9 s |
| clean | ff_hot | 85.54 dB | -101.41 dBc | 0.9789 | |
| short loads (ota1_short_load.patch) | ss_cold | 82.86 dB | -99.58 dBc | 1.0057 | 134.6 s |
| short loads | ff_hot | 82.18 dB | -101.31 dBc | 0.9935 | |
| small tail (ota1_small_tail.patch) | ss_cold | 69.28 dB | -63.30 dBc | -1.1167 | 150.0 s |
| small tail | ff_hot | 76.69 dB | -74.83 dBc | 0.4946 | |
| limit | | at least 76 dB | at most -76 dBc | 0.92 to 1.08 | |

The small tail (ota1_small_tail_thd) fails row thd at both corners, by
12.7 dB at ss_cold and 1.2 dB at ff_hot, and row sndr at ss_cold. Its first
integrator's time constant grows from 90 to 468 ns and its slew rate falls
from 1.53 to 0.34 V/us at ss_cold. The short loads (ota1_short_load_sndr)
leave both rows met, and signoff/pending lists that miss.

## Model speed

One 65,536-sample record of the model (with 512 settling cycles, noise on)
took 0.104 s of CPU at tt and ss_cold and 0.107 s at ff_hot, as the model bench
printed it (model_cpu_s_per_record), after a Verilator build of about 20 s
that the bench makes once a run. That is 1.6 us a sample. One 288-cycle run
of the modulator bench on the transistors took 545 to 566 s of ngspice time
at reltol=1e-4 in the same run, 1.9 s a cycle, so the model runs about
1.2 million times faster a sample. Both figures come from the CI run of
commit f1d5e42, read from the model bench's log (`python3 model/bench.py` under `signoff
run`) and from ngspice's elapsed time in the modulator's run.log; the machine
was running 7 to 9 jobs on 8 cores.

## CI

`env HOME= CI=true /usr/bin/time -v bash .ci/run` in a fresh clone of commit
2fd6792, a sibling of the shared folder, exited 0 after 1,220 s (20.3
minutes) of wall time on an otherwise idle machine with 8 cores, with
8,590 CPU seconds of user time (143 CPU minutes) and 71 s of system time.
The README and the datasheet quote this run. kaycapsigma ended in SIGNOFF
OPEN with its 37 rows met and only the listed short-load fault open, and
integrator1 in SIGNOFF OPEN with only its row integrator1_pm open, which
holds on the bias schematic. The two configurations run side by side,
kaycapsigma on 8 cores and integrator1 on one. The run before, of commit
a71d84a, took 1,554 s and 173 CPU minutes with the fixed comb and the
64-cycle power-up run.

The table below is the output of `python3 scripts/cpu_table.py
build/signoff/kaycapsigma build/signoff/integrator1` in that clone after the
run, with the command benches, the agreement step and the faults added from
the times of their run folders (from the folder's creation to its last
write). Each ngspice run is timed from the start of its process to the last
write of its log, one thread a run, and parameters.py runs two decks at a
time.

| configuration | bench or fault | runs | corners and settings | seconds a run | seconds in all |
|---|---|---|---|---|---|
| kaycapsigma | modulator | 3 | tt, ss_cold, ff_hot, 288 cycles, placed comb | 210 | 631 |
| kaycapsigma | modulator's agreement step (parameters and model) | 3 | after each modulator run | about 21 | 63 |
| kaycapsigma | fullscale | 1 | tt at -0.5 pF, 288 cycles, placed comb | 211 | 211 |
| kaycapsigma | testmode | 15 | 5 mismatch samples at each corner, 576 cycles a run, placed comb | 416 | 6,242 |
| kaycapsigma | powerup | 3 | tt, ss_cold, ff_hot, 320 cycles after a 1 us ramp, placed comb | 225 | 674 |
| kaycapsigma | model | 3 | tt, ss_cold, ff_hot: parameters, leak run, 129 records | 45 | 134 |
| kaycapsigma | ota1_loop | 3 | tt, ss_cold, ff_hot | 2 | 5 |
| kaycapsigma | ota2_loop | 3 | tt, ss_cold, ff_hot | 2 | 5 |
| kaycapsigma | ota1_dc | 8 | each corner over 0.3 and 0.38 V, ff_hot at 1.62 V, ss_cold at 85 C | 5 | 42 |
| kaycapsigma | bias_startup | 6 | each corner at ramps of 1 and 100 us | 0 | 3 |
| kaycapsigma | clockgen | 3 | tt, ss_cold, ff_hot | 7 | 22 |
| kaycapsigma | comparator | 3 | tt, ss_cold, ff_hot | 21 | 64 |
| kaycapsigma | logic | 1 | no corner, Icarus | 4 | 4 |
| kaycapsigma | flow | 1 | no corner, OpenROAD on 2 cores (wall time) | 195 | 195 |
| kaycapsigma | fault bias_startup_open | 6 | reruns bias_settle at each corner and ramp | 1 | 6 |
| kaycapsigma | fault ota1_short_load_gain | 3 | reruns ota1_dc_gain at each corner | 15 | 44 |
| kaycapsigma | fault ota1_short_load_sndr | 1 | rebuilds, reruns the model bench at ss_cold and ff_hot (wall time) | 92 | 92 |
| kaycapsigma | fault ota1_small_tail_thd | 1 | rebuilds, reruns the model bench at ss_cold and ff_hot (wall time) | 101 | 101 |
| kaycapsigma | fault comb_sign | 1 | reruns the logic bench (wall time) | 5 | 5 |
| integrator1 | integrator1_loop | 3 | tt, ss_cold, ff_hot | 9 | 28 |
| integrator1 | fault swapped_unit | | rebuilds the layout and reruns LVS, no simulation | | |

The loop runs (modulator, fullscale, testmode and powerup) are 7,758 s of
the 8,590, nine tenths of CI's user time, against 9,411 s in the run of
commit a71d84a. The placed comb took 2,234 s off the modulator, fullscale
and testmode runs, and the power-up run, now 320 cycles with the comb,
added 581 s. The spec check took 1,086 s of the run, the fault check 101 s.
The comparator offset, the +0.5 pF full-scale run, the overload runs and
the second OTA's input sweep are outside CI. CI keeps about 10 minutes of
wall time and 57 CPU minutes in hand against 30 minutes and 200 CPU
minutes, and 17 CPU minutes under the 160 that this work aimed at. On a
machine with 2 cores the same work would take about 72
minutes.

The same table for the run of commit a71d84a:

| configuration | bench or fault | runs | corners and settings | seconds a run | seconds in all |
|---|---|---|---|---|---|
| kaycapsigma | modulator | 3 | tt, ss_cold, ff_hot, 288 cycles, comb | 309 | 926 |
| kaycapsigma | modulator's agreement step (parameters and model) | 3 | after each modulator run | about 27 | about 80 |
| kaycapsigma | fullscale | 1 | tt at -0.5 pF, 288 cycles, comb | 314 | 314 |
| kaycapsigma | testmode | 15 | 5 mismatch samples at each corner, 576 cycles a run, comb | 539 | 8,078 |
| kaycapsigma | model | 3 | tt, ss_cold, ff_hot: parameters, leak run, 129 records | 49 | 147 |
| kaycapsigma | powerup | 3 | tt, ss_cold, ff_hot, 64 cycles after a 1 us ramp | 31 | 93 |
| kaycapsigma | ota1_loop | 3 | tt, ss_cold, ff_hot | 2 | 5 |
| kaycapsigma | ota2_loop | 3 | tt, ss_cold, ff_hot | 2 | 5 |
| kaycapsigma | ota1_dc | 8 | each corner over 0.3 and 0.38 V, ff_hot at 1.62 V, ss_cold at 85 C | 5 | 41 |
| kaycapsigma | bias_startup | 6 | each corner at ramps of 1 and 100 us | 1 | 3 |
| kaycapsigma | clockgen | 3 | tt, ss_cold, ff_hot | 8 | 25 |
| kaycapsigma | comparator | 3 | tt, ss_cold, ff_hot | 24 | 71 |
| kaycapsigma | logic | 1 | no corner, Icarus | 6 | 6 |
| kaycapsigma | flow | 1 | no corner, OpenROAD on 2 cores (wall time) | 223 | 223 |
| kaycapsigma | fault bias_startup_open | 6 | reruns bias_settle at each corner and ramp | 1 | 7 |
| kaycapsigma | fault ota1_short_load_gain | 3 | reruns ota1_dc_gain at each corner | 15 | 46 |
| kaycapsigma | fault ota1_short_load_sndr | 1 | rebuilds, reruns the model bench at ss_cold and ff_hot (wall time) | 106 | 106 |
| kaycapsigma | fault ota1_small_tail_thd | 1 | rebuilds, reruns the model bench at ss_cold and ff_hot (wall time) | 121 | 121 |
| kaycapsigma | fault comb_sign | 1 | reruns the logic bench (wall time) | 6 | 6 |
| integrator1 | integrator1_loop | 3 | tt, ss_cold, ff_hot | 14 | 42 |
| integrator1 | fault swapped_unit | | rebuilds the layout and reruns LVS, no simulation | | |

