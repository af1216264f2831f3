Design review
=============

Before any circuit was built, the plan of kaycapsigma was reviewed against its
specification by reviewers who had not written it. They worked concrete cases
through the plan and kept only faults that they could show with a failing case.
The table keeps each finding in the project's terms, with its fix and the run
that now covers it. A run that is not built yet is named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A first OTA with 40 dB at zero output that falls to 34 dB at +-0.24 V a
       side gives HD3 of -67 to -76 dBc at -6 dBFS, because v1 carries the
       signal and the change of 1/A over its swing reaches the input unshaped.
     - serious
     - a1 lowered to 0.154 (CINT1 = 26 U), and later to 0.105 (see R3). The
       gain is bounded by its flatness, abs(1/A(v) - 1/A(0)) <= 0.0015 over
       +-0.3 V a side, and now over the settled swing, with at least 40 dB at
       zero output.
     - bench ota1_dc at every corner (gain and flatness); rows sndr and thd
       through the model at ss_cold and ff_hot (-100.7 and -101.4 dBc at -6 dBFS).
   * - R2
     - A model built on one ratio for signal gain and leak has a leak 5.6 to 11
       times too small, because the whole summing node (about 8 pF) is reset
       every cycle.
     - serious
     - The model carries its own transfer, leak (CX / CINT) and feedback ratios,
       with CX taken from the simulated netlist.
     - row model_leak (transistor leak over the model's, 0.979 to 1.002) and row
       model_agreement at every corner.
   * - R3
     - With a1 = 0.2 a full-scale input drives v1 beyond the +-0.3 V swing.
     - serious
     - a1 = 0.154 in the plan. Read at the end of each integrating phase, v1
       still reached 0.366 V a side at full scale, and the first OTA stays
       flat only to about 0.40 V a side at fast-hot, so a1 was lowered to
       0.105 (CINT1 = 38 U, CFB2 = 60 fF). Clipping of v2 beyond full scale
       is accepted.
     - bench fullscale prints v1_settled_v and v2_settled_v, with rows
       v1_swing_m050 (at most 0.316 V) at tt, and v1_swing_p050 by make
       fullscale-p050 outside CI, and rows
       ota1_flatness_swing, ota1_flatness_swing_low_supply and
       ota1_flatness_swing_hot hold the flatness over 0.38 V a side, 1.2
       times the largest settled v1 seen (0.311 V at tt).
   * - R4
     - The finite-gain error was taken as twice its real value, which would have
       moved the +0.25 pF density by about +0.0035.
     - minor
     - corrected to 2 CX / (A CINT1); the gain is centred by simulation at both
       extreme corners.
     - row density_p025 at every corner.
   * - R5
     - At slow-cold 1.62 V a standard-Vt transmission gate passing 0.9 V is off
       on both sides (about 115 and 90 kOhm at 10 um), so reset and transfer do
       not complete.
     - fatal
     - Every switch that passes 0.6 to 1.2 V is an lvt transmission gate of
       L = 0.35 um under 4 kOhm at slow-cold 1.62 V (5, 10 and 20 um gates).
     - make switch-sweep (recorded in doc/measurements.md); rows density_p025,
       test_high and test_low at ss_cold.
   * - R6
     - Counting 20 us from the start of a 100 us ramp leaves the supply under the
       bias minimum, so no circuit could meet it.
     - serious
     - Settling is counted from the end of the ramp, and the start-up is static
       (no capacitive kick), so a slow ramp starts it.
     - row bias_settle at ramps of 1 and 100 us; the planted fault that opens the
       start-up device.
   * - R7
     - An input pair sized for the old flicker budget has 7 to 11 pF of gate
       capacitance, which drops beta to about 0.3 and leaves 4 to 5 time
       constants a phase.
     - serious
     - The pair is sized near the noise optimum (1,190 um2 a device, about 5 pF),
       beta counts the gate capacitance and gm is about 210 uS.
     - row ota1_pm; row sndr and the in-band noise estimate of the model bench
       (15.6 and 17.3 aF rms at ss_cold and ff_hot, in the bins that the spectrum counts).
   * - R8
     - With small capacitor units the cap corners and the count spread the
       +0.25 pF density across the whole window.
     - serious
     - One large plate U = 0.357 pF sets every density ratio: CFB1 = 2 U and the
       test pair differs by 2 U (test densities 0.75 and 0.25).
     - row density_p025 at every corner; rows test_high and test_low.
   * - R9
     - Non-overlap delays built from kit delay cells add about 670 transistors
       and about 1.8 hours of CI.
     - serious
     - At most 300 MOSFETs and 600 time points a cycle; delays from RC stages of
       the project's own transistors.
     - the MOSFET count (221 in the schematics, 290 with the extracted first
       integrator) and the CPU table in doc/measurements.md: a 288-cycle run
       takes 130 to 143 s in CI, within the budget.
   * - R10
     - The noise line left out OTA thermal noise and the hot corner, so the
       84 dB stretch row looked reachable.
     - minor
     - corrected to about 81 dB at -3 dBFS; the stretch row waits for the chopped
       first integrator.
     - stretch row sndr_stretch through the model, printed (86.5 and 85.5 dB over 16 seeds, from the model).
   * - R11
     - The MIM area counted plates only.
     - minor
     - recomputed with spacing and a dummy ring, about 26,000 um2.
     - integrator1.area_um2 of the drawn first integrator, 58,523 um2 in all
       with 76 plates of CINT1, the OTA and its switches.
   * - R12
     - TEST isolates the 3 pF pins and raises beta, so the loop crosses over
       about 1.5 times higher.
     - minor
     - The loop benches measure normal and TEST mode and keep the worse margin.
     - rows ota1_pm, ota1_cm_pm, ota2_pm and ota2_cm_pm.

Review of the layout work
-------------------------

The orders for the drawn first integrator and for the model were reviewed in
the same way before the work began. The rows below are the findings that
concern the drawn first integrator, the crossings and the CI time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A configuration of the drawn first integrator that lists it alone gives
       its loop bench no bias cell, so an ideal bias would set the OTA
       current a fifth to a third off at the extreme corners, and the
       margin would be judged at another gm than ota1_pm.
     - serious
     - The loop fixture runs on the real bias schematic, and loads the first
       integrator as the modulator does in phase 2: kit MIM plates for CCM
       and the test pair with their drives, the sensor pins, the DAC stacks
       and the second integrator's open sampling gates. The bias is listed
       as a cell with no layout, so the row holds on the bias schematic
       (integrator1_pm/schematic) and stays pending until the bias is drawn.
     - row integrator1_pm at every corner in signoff/integrator1.toml,
       beside ota1_pm on the same extracted layout.
   * - L3
     - CI already ran 134 CPU minutes one configuration after another, and
       the extracted first integrator, the new benches and later the model
       would pass 30 minutes on 8 cores and 200 CPU minutes in all.
     - serious
     - The configurations run side by side. The extraction lists every finger
       as a device, which made a 288-cycle run 56 % slower, so the solver was
       changed to KLU and the integration to the trapezoidal rule after runs
       that compared counts and bit changes (doc/measurements.md).
     - the CPU table and the CI wall time in doc/measurements.md: 853 s of
       wall time on 8 cores and 86 CPU minutes.
   * - L4
     - A crossing that fails cannot become a row, because adding a corner
       runs every locked row there.
     - serious
     - The crossings are a configuration outside signoff/ run by make
       crossings. A crossing that differs from a corner only in supply or
       temperature becomes a row with at on that corner; a crossing of
       passives is listed in signoff/pending with its figure.
     - doc/crossings.md; rows ota1_flatness_swing_low_supply (ff_hot at
       1.62 V) and ota1_flatness_swing_hot (ss_cold at 85 C).
   * - L2
     - The short-load fault changes the layout script, so it is a layout
       fault, and under a layout fault only nets labelled in the top cell can
       be probed. A bench that probes an inner net would find it unconnected,
       and a voided run is no catch.
     - serious
     - Every net that a bench probes inside the first integrator is a port or
       SP and SN, which are labelled on metal in its top cell. The transistors
       are drawn from the generator's own sizes, so the shorter loads are
       wired like the long ones. The patched copy passes DRC and LVS
       (signoff run --only drc,lvs on it) before it is relied on.
     - the faults ota1_short_load_sndr and ota1_short_load_gain.
   * - L5
     - The decimator's testbench has no corner, so it cannot simulate the
       transistor parameters that the model needs, and it may not read
       another bench's results. In a clean clone it would find no parameter
       file and fail.
     - serious
     - The testbench runs the model at the nominal stimulus set
       model/nominal.txt, written from the netlists by reading them and
       named as a stimulus, with its noise off. It is never judged.
     - row logic_bench and the comb-sign fault.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated,
found two more cases. Both held for the plan and are closed as below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - A model bench that takes CX from the first and second integrators
       alone leaves out CCM (2 pF a side), which the sampler resets at the
       same node. The leak and the kT/C noise both scale with CX, so the
       model would read THD about 2.6 dB and noise about 1.3 dB better than
       the circuit, and the agreement row cannot see it.
     - serious
     - The model bench lists the sampler, both integrators, the comparator,
       the clock generator and the bias, and takes CX from an ac run of the
       joined netlist at the summing node's top plates in a frozen phase:
       8.05 pF at tt against a hand sum of 7.81 pF. A transistor run of the
       first integrator with its input charge held measures the leak a
       cycle, and row model_leak holds its ratio to the model's prediction
       within 0.92 to 1.08, so a CX a tenth short fails it.
     - row model_leak at every corner (0.992, 1.002 and 0.979 at tt, ss_cold and ff_hot in the CI run of commit f1d5e42).
   * - P2
     - A signed density_error, model minus transistors, lets a large negative
       error pass the row's lone maximum: 0.650 against 0.690 reads -0.040.
     - serious
     - density_error is the absolute difference of density_model and
       density. Its test takes unequal values in both orders.
     - tests/test_model_measures.py; row model_agreement at every corner.

Review of the drawn core and the model
--------------------------------------

The released project was run as CI runs it, and three reviewers then worked
on copies of it: one derived the model's noise again and measured each source
alone, one read every netlist and ran the test-mode bench with and without
the extracted couplings, and one ran the loop decks under other solver
settings. The rows below are their findings, with the fix in this release
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The 15 test-mode runs kept reltol=1e-3, and 64 to 150 of each run's
       544 decisions went against the sign of v2. They widened the 256-cycle
       count to about 2.6 counts against one count of margin at ff_hot. The
       decision measure's 5 mV band was also narrower than the comparator's
       offset, so a sample with 6.5 mV of offset read wrong decisions at any
       tolerance.
     - serious
     - Every loop bench runs at reltol=1e-3 with the trapezoidal rule and a
       comb of breakpoints on a node of its own (0.5 ns apart over P1's rise,
       1 ns over P1DB's fall), which only sets the time step and costs 1.9
       times the bare run. A decision counts as wrong outside a 40 mV band,
       the comparator's measured offset (mean plus three standard deviations
       over five samples, 37.5 mV at ss_cold) plus 2.5 mV for the drift of v2
       before the strobe. Each count prints its charge balance beside it.
     - rows decisions_p025, decisions_m050 and testmode_decisions (all 15
       test-mode runs), with the known-answer cases decisions_known,
       decisions_swapped and decisions_band; make comparator-offset; make
       fullscale-p050; the CPU table in doc/measurements.md.
   * - M2
     - The model bench drew every level at both corners from one seed, the
       quietest of 32, and counted noise from bin 3 while its estimate
       started at bin 1, so its peak SNDR stood 1.4 to 1.6 dB and another
       0.6 dB above the mean over many seeds.
     - serious
     - The model bench averages the signal and noise power of 16 seeds at
       every level, with seeds taken from the corner's name so that each
       corner draws its own set, and prints the spread of one record beside
       the peak. The measure and the estimate count the same 121 bins (bins
       3 to 128 less the tone's 11 to 15).
     - row sndr (86.5 and 85.5 dB at ss_cold and ff_hot, 0.49 and 0.60 dB
       spread of one record, from the model); tests/test_model.py holds each
       source injected alone within 0.5 dB of its estimate.
   * - M3
     - No circuit fault failed a row of the model. The short-load fault moved
       the model's SNDR by about 3 dB and was caught by the transistors' gain
       row only.
     - serious
     - A second fault draws the first OTA's tail with two of its twelve
       units, in the schematic and the layout script together. The first
       integrator then slews, and the model's THD at -6 dBFS reads -63.3 and
       -74.8 dBc at ss_cold and ff_hot. The short-load miss stays listed in
       signoff/pending.
     - fault ota1_small_tail_thd (fails spec:thd) in the faults check.
   * - M4
     - The extraction put about 11.5 fF a side from DP to XP and DN to XN,
       across CFB1 only, and the TEST charge balance at ff_hot sat 0.0055
       toward 0.5.
     - serious
     - About 9.1 to 9.6 fF of it is Magic's count of metal4 over metal3
       through the MIM top plate, and about 2 fF is real wiring, shown by
       extracting copies with the MIM plane placed between metal3 and metal4
       (2.40 fF) and with the strips over CFB1 erased (1.90 fF). No drawing
       of the first integrator alone removes the count, so the sampler is to
       be drawn with the test pair's difference units exactly as CFB1's
       units. The charge balance is printed beside each count.
     - make coupling (doc/measurements.md, "Coupling of DP to XP in the
       first integrator"); rows test_high and test_low with their printed
       balance; the drawn sampler waits in signoff/pending (sampler1_drawn).
   * - M5
     - The top level budgeted the XP and XN route to ground only, and each fF
       of coupling from DP to XP costs about 0.0004 of TEST density at
       ff_hot.
     - serious
     - spice/modulator.spice carries 1.5 fF a side from DP to XP and from DN
       to XN for 50 um of the route at 2 um (0.031 fF/um by Magic's rules),
       with the DAC switches at the first integrator's end, and the first
       integrator's loop fixture carries the same.
     - rows test_high and test_low; row integrator1_pm.
   * - M6
     - From a DC start the second OTA's summing-node common mode reached VCM
       only after 25 to 28 cycles, against the 32 settling cycles of the
       TEST procedure.
     - moderate
     - The powerup bench counts the cycles from the end of a 1 us supply
       ramp, in test mode, until the common modes settle within 5 mV, and
       the TEST procedure waits 64 cycles after power-up.
     - row powerup_settle (at most 48 cycles) at every corner.
   * - M8
     - The loop benches started with the comparator's latch at its
       metastable point and the first integrator's inputs floating, so the
       first decisions followed junction leakage and moved with any change
       of the netlist.
     - moderate
     - Every loop bench starts from a stated initial condition: the latch
       holding a zero and both integrators' summing nodes and outputs at VCM
       (benches/start.spice). The powerup bench starts from a supply ramp.
     - benches/start.spice in the modulator, fullscale and testmode benches;
       row powerup_settle; make merge-check, in which Magic's netlist and the
       merged one, started alike, gave the same 41 bits at tt, ss_cold and
       ff_hot.
   * - M7
     - Comments disagreed with values (CFB2, the first OTA's tail slew), and
       the kit's buf_2 pin driver has no junction areas.
     - minor
     - The comments were mended. The driver with junction areas draws at most
       0.04 % more charge into the tester's 5 pF and switches at most 0.02 ns
       later, and the bit is read while CLK is low, so the kit's netlist is
       kept.
     - make bs-driver (doc/measurements.md, "Bit-stream driver").

Review of the trusted figures
-----------------------------

The released project was run as CI runs it, and two reviewers then worked on
copies of it: one read the loop benches, their measures and the second
integrator, and ran a modulator run and two short test-mode samples with v2
saved, and one ran short copies of the modulator and test-mode decks side by
side under other combs and tolerances. The rows below are their findings,
with the fix in this release and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - The decision count skipped every decision within 40 mV of zero, a band
       wide enough for the comparator's offset, in the modulator runs too,
       which have no mismatch. A latch that kept the old bit against 13.1 and
       14.1 mV of v2 (doc/failures/comb-pitch.md) passed it, and 60 to 67 %
       of the decisions lay inside the band, unchecked.
     - serious
     - Each loop run is judged against its own threshold. The decision
       measure prints the highest held v2 decided as a zero, the lowest
       decided as a one, and their overlap, over every counted decision. A
       comparator with any offset keeps the overlap near zero or below, and
       a kept bit makes it as large as the v2 it was kept against. A run
       with no decision of one kind gives no figure. The bound, 3 mV, is
       the largest overlap of the clean runs (-0.3 mV) plus the comparator's
       hysteresis (1.1 mV) and the drift of v2 before the strobe on both
       sides (2 x 1.0 mV), under half the kept bit's 13 mV. In the CI run
       of commit 2fd6792 the 19 loop runs read -2.11 to +1.02 mV. The check caught
       three combs on the way that let a time step decide a few mV of v2
       either way (doc/failures/comb-phase.md and comb-edge-spread.md).
     - rows decision_overlap_p025 (every corner), decision_overlap_m050 and
       testmode_decision_overlap (all 15 test-mode runs), and
       decision_overlap_p050 (make fullscale-p050); the known-answer cases
       decisions_known (a clean threshold at +8 mV reads -4 mV),
       decisions_kept_bit (the kept bit at -13.1 mV reads +11.1 mV, above
       the bound) and decisions_one_kind (fails).
   * - N2
     - The powerup bench had no comb, so the bit pattern that the summing
       nodes' common mode follows was simulated with the steps that corrupt
       decisions.
     - serious
     - The powerup bench places the loop benches' comb on its own clock
       edges after the ramp.
     - row powerup_settle at every corner.
   * - N3
     - The powerup row took the last cycle outside 5 mV of the mean of
       cycles 49 to 64, so a steady swing with the bit pattern read as not
       settled (44 of 48 at ff_hot, 64 at a crossing). Its failure note said
       the second integrator's summing nodes had no path to VCM. The second
       OTA's input range against the start's excursion was not known.
     - serious
     - The row reads the start against each common mode's steady envelope,
       its range over the last third of a 320-cycle run widened by 2 mV: the
       count is the last cycle outside before the first 32 cycles wholly
       inside. The same run waits the TEST procedure's 64 cycles and judges
       the tester's first 256-cycle count. The failure notes give CS2's
       switched-capacitor path to VCM (about 3 MOhm). make ota2-input
       sweeps the second OTA's input common mode. Its range (0.68 to 1.10 V
       at its narrowest) does not hold the start, which takes the summing
       nodes about 0.35 V below it for a cycle or two with the tail nearly
       off, so no row holds the range, and the datasheet gives both.
     - rows powerup_settle (24, 28 and 21 cycles at tt, ss_cold and ff_hot)
       and test_high_first (0.7422 to 0.7461) at every corner; make
       ota2-input. The crossings were not rerun with the new count
       (signoff/pending).
   * - N4
     - The loop benches' start set the latch and the integrators, but left
       the common-mode feedback's load gates and storage plates to leakage
       (about 0.90 V against 0.62 V at rest at tt).
     - moderate
     - benches/start.spice starts the load gates and the plates joined to
       them at VDD - 1.18 V, within 0.07 V of rest at every corner, and the
       sensing plates at VCM. The modulator bench prints its common modes,
       v1 and the load gates over the first and last 32 counted cycles.
     - the modulator bench's first and last windows in the CI run of commit
       2fd6792: the output common modes within 0.01 mV of each other at tt
       and ff_hot, and 0.10 and 0.81 mV at ss_cold, where the bit pattern
       moves the second integrator's by a few mV; the load gates within
       0.01 mV.
   * - N5
     - The band's two comments disagreed (mean plus three sigma plus 2.5 mV
       in the measure, three sigma about the mean in the offset run), and
       three sigma from five samples is uncertain by about a third.
     - minor
     - The band is gone. The comparator offset run is the datasheet's
       figure, and its words and the decision measure's agree.
     - reading; make comparator-offset.
   * - N6
     - The fixed comb's 0.5 ns window ended at 48 ns after CLK, under 1 ns
       after P1's rise at ss_cold, and mismatch and the step pattern move
       the edges by up to 1.8 ns.
     - serious
     - Every loop bench (modulator, fullscale, testmode, powerup) and the
       overload run place the comb from their own run: two short runs of
       three cycles read P1's rise and P1DB's fall, alterparam and reset
       move the comb there (the sample's mismatch is kept), and the counted
       run follows. Corners lie 0.1 ns apart from 2 ns before to 3 ns after
       P1's rise and 0.5 ns on to 4 ns either side, and 1 ns apart over
       4 ns either side of P1DB's fall. The counting measures run after the
       counted run, so no short run fails a measure.
     - comb_p1_at_ns and comb_p1db_at_ns in every loop run; the side-by-side
       runs against the fixed comb and the CPU table (doc/measurements.md,
       "Time-step comb of the loop benches" and "CI").
