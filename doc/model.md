# Real-number model

The model in model/ runs the modulator one sampling cycle per rising clock
edge, fast enough for 65,536-sample spectra. It follows the circuit's phases
and signs, and it takes every figure that sets a density, a swing or a
harmonic from the parameter file that model/parameters.py writes from block
simulations at one corner.

## Blocks

| file | module | function |
|---|---|---|
| model/modulator_model.sv | modulator_model | the loop; reads every parameter and passes it to the blocks |
| model/sampler.sv | sampler | the sensor or test-pair charge and the DAC charge of the first integrator, and the capacitance reset at its summing node in the chosen mode |
| model/integrator.sv | integrator | one integrator: finite-gain charge balance, feedthrough, slewing, settling, and noise |
| model/comparator.sv | comparator | the sign of v2 plus comp_offset at the rising edge |
| model/plusargs.sv | plusargs | reading of plusargs, with $fatal on a missing or garbled number |
| model/modulator_run.sv | modulator_run | the record harness |
| model/leak_run.sv | leak_run | the first integrator alone, for the leak run |
| model/simulate.py | | build and run, as a Python API and a command line |

The port list of modulator_model is

    module modulator_model (input logic clk, input real dcap, input logic test,
                            input logic tpol, output logic bitstream);

CLK high is phase 1 and CLK low is phase 2, as on the chip. At the rising edge
the comparator strobes v2 and the second integrator's CS2 takes v1. The
sampler then forms the charge of the cycle from dcap and the new bit, and both
integrators integrate at the falling edge. dcap is read at the falling edge,
so you must change it away from that edge (the harness changes it with the
rising edge). A falling edge before the first rising edge is ignored. The bit
changes just after the rising edge, and 1 is a ones bit.

## Charge and loop

The first integrator receives, in differential charge,

    q1 = 2 VR (dC - CFB1)   for a ones bit
    q1 = 2 VR (dC + CFB1)   for a zeros bit

with VR = vrefp - vrefn and dC = dcap, or +test_dcap (TPOL low) and
-test_dcap (TPOL high) in TEST mode, where cx1_test replaces cx1. The second
integrator receives q2 = CS2 v1 - 2 VR CFB2 for a ones bit and
q2 = CS2 v1 + 2 VR CFB2 for a zeros bit. v1 is the value that CS2 samples at
the end of phase 1, from the previous integrating phase. The loop balances at
density = 0.5 + dC / (2 CFB1), less the finite-gain leak.

## Integration step

Each integrating phase follows the integration step of Low Voltage Analog to
Digital Converter Design in 90nm CMOS, section 5.4.3, with three separate
ratios in place of the single closed-loop gain of its equation 5.1. With
CX the whole capacitance reset at the summing node each cycle, CG the
summing-node capacitance that is not reset, v and x the output and the
summing-node error at the end of the previous phase, and 1/A(v) the OTA's
large-signal inverse gain, the charge balance of the summing node reads

    v' (1 + 1/(A(v') beta)) = v + (1 + CG/CINT) x + q/CINT - e/beta
    beta = 1 / (1 + CG/CINT + CX/CINT)

where q/CINT is the signal transfer, CX/CINT the leak and beta the feedback
factor, and e the OTA noise at the summing node. 1/A follows the staircase
ota*_vout_I, ota*_inv_gain_I by linear interpolation on |v| and is iterated to
a fixed point, with bisection as a fallback. Beyond the last point the last
segment is extended, never downwards. With A constant and no charge the
output decays by about CX/(A CINT) per cycle.

The phase then runs in three parts:

1. The charge step first feeds through CINT into the load, moving the output
   against its final direction by beta CINT / CL,eff of the step, with
   CL,eff = cl + (1 - beta) CINT.
2. The output slews at int*_sr while the summing-node error, beta times the
   remaining step, exceeds the linear range sr CL,eff / gm of the input pair
   (equations 5.6 to 5.8).
3. It then settles on a single pole with int*_tau for the rest of t_phase2
   (equation 5.9).

An unsettled remainder leaves charge on CX, which is lost at the next reset.
In phase 1 the summing node floats, so the output settles again on its
charge with the feedback factor CINT / (CINT + CG), and that value is what CS2
samples and what the next phase starts from. The comparator sees v2 at the end
of phase 2.

## Noise

With `+noise=1` (the default) each integrator adds, from its own seeded
xorshift generator with Box-Muller normals:

| source | model |
|---|---|
| kT/C | a charge of variance 4 kT CX a cycle, for the reset of the summing node in phase 1 and the switch noise sampled at the end of phase 2 |
| OTA thermal | ota*_noise_white over the closed-loop noise bandwidth 1/(4 tau), at the summing node |
| OTA flicker | K/f from ota*_noise_flicker, as the sum of first-order processes one a decade from 0.1 Hz up to fclk/2, each of variance K ln 10 |

`+seed=N` (default 1) seeds both generators. Icarus and Verilator give the
same bits for the same parameters and seed.

## Running

Build once into a folder outside the source tree, then run records or the
leak run:

    python3 model/simulate.py build --folder build/model
    python3 model/simulate.py record --folder build/model --parameters model/nominal.txt \
        --offset 0.25e-12 --samples 256 --settle 32 --noise 0
    python3 model/simulate.py leak --folder build/model --parameters model/nominal.txt \
        --leak build/parameters/leak.txt

`--tops record` or `--tops leak` builds one of the two, and each top may be
built with its own simulator in the same folder.

From Python, `build(folder, simulator, tops)`, `run_record(folder, parameters_file, amplitude,
frequency, offset, samples, settle, seed, noise)` (a list of bits) and
`run_leak(folder, parameters_file, start, cycles)` (v1 after each held cycle)
do the same. Every call raises ModelError on a compile error, a missing or
garbled parameter, or a record shorter than asked.

The record harness takes `+amplitude=` and `+offset=` in F, `+frequency=` in
Hz, `+settle=` unrecorded and `+samples=` recorded cycles, `+test=1` and
`+tpol=1`, and writes one character 0 or 1 a bit to `+bits=FILE`. The
simulate command passes every line of the parameter file as a plusarg.

Verilator (`--binary`) is the default, because a 65,536-sample record takes
about 0.1 s of CPU against about 4 s in Icarus, and its build takes about
12 s of CPU a top once. The model also compiles in Icarus 13 with -g2012
(`--simulator icarus`).

## Parameters from the transistors

model/parameters.py simulates every parameter at the corner of the header
that signoff writes, on the netlists that signoff supplies (the first
integrator extracted, the other cells from their schematics), and writes
parameters.txt and leak.txt into the run folder. It drops the corner
header's solver options, because KLU breaks .noise and stalls the DC sweeps,
and each deck sets its own tolerances. The runs are:

| parameters | run |
|---|---|
| cx1, cx1_test, test_dcap, cfb1, cx2, cs2, cfb2, cg1, cg2 | ac at 10 kHz, C = Im(Y)/omega, with P1 and P2 off and P1D on, so every bottom plate is held |
| cint1, cint2, cl1, cl2 | the same in the integrating phase |
| ota*_vout_I, ota*_inv_gain_I | DC sweeps of each OTA held in its integrating phase, 1/A as the secant (vin(v) - vin(-v)) / 2v |
| int*_tau, int*_beta | loop gain broken at the OTA drains in the integrating phase; tau = 1 / (2 pi f_c) |
| int*_gm | the pair's transconductance from the same ac run |
| int*_sr | the steepest 10 ns slope of a transient with dC = -0.5 pF and the bit held against it |
| ota*_noise_white, ota*_noise_flicker | .noise, input-referred, fitted to K/f + W from 1 Hz to 1 MHz |
| comp_offset | a slow ramp at the comparator's input through 35 kOhm and 0.79 pF |
| leak.txt | the first integrator preloaded by three cycles of a held bit, each way, then 16 cycles with P1D and P2D held while P1 and P2 switch, halved difference of the two runs |

CX includes the sensor and pin capacitance through the isolation switch, CCM,
CFB1, the test-pair switches, the top-plate switches, the 60 fF route and the
extracted wiring: 8.05 pF at tt against a hand sum of 7.81 pF
(2 + 3 + 2.02 + 0.725 + 0.06 pF). The table gives the main parameters of the
CI run of commit f1d5e42, from parameters.txt of the model bench at each
corner.

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CINT1 a side (cint1) | pF | 13.881 | 15.652 | 12.223 |
| CFB1 a side (cfb1) | pF | 0.725 | 0.818 | 0.637 |
| CX1, reset at the first summing node (cx1) | pF | 8.048 | 8.369 | 7.730 |
| CX1 in TEST mode (cx1_test) | pF | 5.005 | 5.586 | 4.448 |
| CG1, not reset (cg1) | pF | 5.524 | 5.606 | 5.473 |
| CL1, first OTA load (cl1) | pF | 1.631 | 1.741 | 1.520 |
| CS2 (cs2) | pF | 0.570 | 0.643 | 0.501 |
| CINT2 (cint2) | pF | 1.173 | 1.317 | 1.038 |
| CFB2 (cfb2) | fF | 60.1 | 69.3 | 51.6 |
| first loop tau (int1_tau) | ns | 79.4 | 89.6 | 70.4 |
| first loop beta (int1_beta) |  | 0.504 | 0.527 | 0.478 |
| OTA1 gm (int1_gm) | uS | 214 | 194 | 240 |
| first integrator slew rate (int1_sr) | V/us | 1.97 | 1.53 | 2.63 |
| second loop tau (int2_tau) | ns | 49.3 | 55.7 | 42.6 |
| second integrator slew rate (int2_sr) | V/us | 7.14 | 5.99 | 5.92 |
| OTA1 1/A at zero output (ota1_inv_gain_0) |  | 0.00566 | 0.00567 | 0.00575 |
| OTA1 input noise, white (ota1_noise_white) | nV/sqrt(Hz) | 17.8 | 17.1 | 18.8 |
| OTA1 input noise at 1 Hz, flicker (ota1_noise_flicker) | uV/sqrt(Hz) | 1.21 | 1.15 | 1.29 |
| comparator offset (comp_offset) | uV | 36 | -64 | -63 |

Every run took the first integrator from its extraction. The staircase has
13 points from 0 to 1.2 V differential on the first OTA; its 1/A at 0.8 V
differential (0.4 V a side) is 0.00608, 0.00596 and 0.00684 at tt, ss_cold
and ff_hot. parameters.py took 64 to 73 CPU seconds a corner.

## The model bench

The command bench model (`python3 model/bench.py`) runs parameters.py at its
corner, builds the record harness with Verilator and the leak run with Icarus,
and then:

1. runs the model's leak run from the transistors' leak_v0 and prints
   leak_measured, leak_model and their ratio leak_ratio (row model_leak);
2. sweeps a tone at 101.5625 Hz (bin 13 of 65,536) at -40, -20, -10, -6, -3,
   -2, -1 and -0.5 dBFS with the noise generators on, runs every level with
   16 seeds, refines near the peak, and prints sndr_peak_db from the mean
   signal and noise power of the 16 records (row sndr), its level
   sndr_peak_dbfs, the standard deviation of one record's SNDR at the peak
   (sndr_record_spread_db), the lowest record there (sndr_record_lowest_db),
   and the mean SNDR at -3 dBFS (sndr_m3dbfs_db);
3. runs -6 dBFS with the noise generators off and prints thd_dbc from
   harmonics 2 to 9 (row thd), and the SNDR of that record
   (sndr_noise_off_m6dbfs_db), which is the quantization noise and distortion
   alone;
4. prints the in-band noise estimate from kT/C and .noise in the bins that
   the measure counts (ktc_af, ota_thermal_af, ota_flicker_af,
   inband_noise_af) and the SNR at -3 dBFS that it gives
   (noise_snr_m3dbfs_db).

The seeds come from a CRC-32 of the corner's name and the record's index, so
they are fixed, and every corner draws its own set. The same 16 seeds serve
every level of one corner, so the sweep compares levels on the same noise.
The bench lists them in its log.

model/spectrum.py reads each record under a periodic Hann window. It sums the
tone's bin and two on each side as signal. Noise and distortion are counted
in bins 3 to 128 (23.4 Hz to 1 kHz), less the tone's bins 11 to 15, which
leaves 121 bins. Bins 0 to 2 are left out because the window spreads DC into
them. THD sums the same five bins around each harmonic. The noise estimate
(model/inband.py) counts exactly these bins. It spreads white noise evenly
over all 32,768 bins and integrates the flicker noise K/f across the width
of each counted bin. tests/test_model_measures.py checks the measure on
synthetic records with a known SNR and third harmonic, at twice the amplitude
and with the harmonic on the wrong bin, and on missing, garbled and short
records. It checks the average of two records whose noise differs threefold,
the counted bins, and each source's estimate against a hand sum.

The modulator bench runs model/agreement.py after each transistor run. It
simulates the parameters at the same corner from the deck that signoff ran,
runs the model on the same stimulus (+0.25 pF, 32 settling and 256 counted
cycles, noise on, seed 1) and prints density_model and density_error, the
absolute difference from the transistors' density (row model_agreement). It
builds its one short record with Icarus, which gives the same bits as
Verilator, because a Verilator build costs about 12 s of CPU.

## Nominal stimulus set

model/nominal.txt is a stimulus set for the logic bench and for checks of the
model, not a simulated corner. Its capacitors come from the plate sizes in
the netlists (cap_mim_m3_1 at 2 fF/um2 on (W + 0.15 um)(L + 0.15 um)), so
CINT1 = 38 U = 13.57 pF, CFB1 = 2 U, test_dcap = U, CS2 = 0.570 pF,
CINT2 = 1.140 pF and CFB2 = 60 fF. CX, CG and CL are estimates from the
architecture's budgets and the devices on each node. The staircase starts
at the first OTA's measured 44.9 dB and follows its measured flatness at tt,
and the second OTA gets the same gain. tau, gm, slew and noise are hand
estimates from the tail currents and device sizes. Once parameters.py runs,
use its parameters.txt instead.

## Checks

tests/test_model.py builds the model with both simulators into a temporary
folder and checks the DC densities, stability at 0.95 of the loop's full
scale (+-0.678 pF), both TEST polarities, the leak, the agreement of Icarus
and Verilator, each noise source alone against its estimate, and the refusal
of a missing or garbled parameter:

    python3 tests/test_model.py

For the noise checks, every source but one is set to zero (the OTA noise
densities, and the temperature to 0 K for kT/C), and the one kept is raised
20 dB, so that the quantization noise (about 2.4 aF at -6 dBFS) adds less
than 0.01 dB. The test runs a -6 dBFS tone with 16 seeds for kT/C and the
OTA's thermal noise and 32 for its flicker noise, which spreads most, refers
the mean noise power to the input through the tone, and holds it within
0.5 dB of the estimate in the same 121 bins. The noise checks run 64
records, which add 5 to 12 s of user CPU to the test (31.7 to 40.0 s against
27.0 to 28.2 s without them, on a machine shared with other runs).

The figures below come from the model with model/nominal.txt, built with
Verilator, noise off unless the row says otherwise.

| check | result |
|---|---|
| DC +0.25 pF, 256 cycles after 32 | density 0.6758 (design 0.675) |
| DC -0.5 pF | 0.1523 (design 0.15) |
| DC +0.5 pF | 0.8477 (design 0.85) |
| DC -0.7 to +0.7 pF, 4,096 cycles after 256 | stable, within 0.0002 of 0.5 + dC/(2 CFB1) (1 - 2 CX/(A CINT1)) |
| TEST, TPOL low and high | 0.7461 and 0.2539 (design 0.75 and 0.25) |
| leak from 0.2 V over 16 cycles | 0.00332 a cycle, against CX/(A CINT1) = 0.00335 |
| flat staircase, slew 1e12 V/s, -6 dBFS at 101.56 Hz (bin 13 of 65,536) | no harmonic above the quantization noise, SQNR about 97 dB in 1 kHz |
| the same with the nominal staircase, noise on | no harmonic above the noise, SNR about 83 dB in 1 kHz |
| Icarus against Verilator, noise on and off | the same bits |
| kT/C alone, raised 20 dB, 16 seeds | 110.9 aF against 110.6 aF estimated (+0.02 dB), one record spreads 0.46 dB |
| OTA thermal noise alone, raised 20 dB, 16 seeds | 50.3 aF against 49.4 aF (+0.16 dB), spread 0.63 dB |
| OTA flicker noise alone, raised 20 dB, 32 seeds | 75.5 aF against 75.4 aF (+0.02 dB), spread 0.85 dB |
| CPU time of one 65,536-sample record, noise on | 0.12 s with Verilator, 12.9 s with Icarus |

The spectra were read with a Blackman window over the whole record. The CPU
time is that of the simulator alone, by

    python3 model/simulate.py record --folder build/model --parameters model/nominal.txt \
        --amplitude 0.2506e-12 --frequency 101.5625 --samples 65536 --settle 1024 --seed 3
