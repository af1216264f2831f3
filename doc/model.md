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

From Python, `build(folder)`, `run_record(folder, parameters_file, amplitude,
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
20 s of CPU once. The model also compiles in Icarus 13 with -g2012
(`--simulator icarus`).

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
and Verilator, and the refusal of a missing or garbled parameter:

    python3 tests/test_model.py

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
| CPU time of one 65,536-sample record, noise on | 0.12 s with Verilator, 12.9 s with Icarus |

The spectra were read with a Blackman window over the whole record. The CPU
time is that of the simulator alone, by

    python3 model/simulate.py record --folder build/model --parameters model/nominal.txt \
        --amplitude 0.2506e-12 --frequency 101.5625 --samples 65536 --settle 1024 --seed 3
