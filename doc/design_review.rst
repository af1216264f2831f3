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
       v1_swing_m050 and v1_swing_p050 (at most 0.316 V) at tt, and rows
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
       (16.8 and 18.5 aF rms at ss_cold and ff_hot).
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
     - stretch row sndr_stretch through the model, printed (88.3 and 87.0 dB, from the model).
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
