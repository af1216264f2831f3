# Measurements

These figures come from the schematic of every block. Each one names the
command that made it.

## Size

The whole modulator holds 221 MOSFETs, within the budget of 300.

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
ones) takes more CPU time than the budget of 3 CPU minutes.

| corner | CPU time | time points | points a cycle |
|---|---|---|---|
| tt | 245 s | 78,195 | 272 |
| ss_cold | 217 s | 74,984 | 260 |

Each deck was written by
`signoff sim signoff/kaycapsigma.toml modulator fullscale -j 8` and then run
alone on an idle AMD EPYC core, with the project's ngspice settings (one
thread), as `/usr/bin/time -f "%U" ngspice -b run.sp`. The CPU time is the user
time, and ngspice's own "Total analysis time" agrees within 0.1 s.

A larger largest time step was tried at tt to reach the budget. It saved up to
a fifth of the time and moved the density by up to 2 counts, so the benches
keep 20 ns.

| largest step | CPU time | density at +0.25 pF |
|---|---|---|
| 20 ns | 245 s | 0.6682 |
| 40 ns | 219 s | 0.6721 |
| 80 ns | 197 s | 0.6723 |
| 160 ns | 197 s | 0.6772 |

The test-mode bench runs two polarities, 576 cycles, in about 500 CPU seconds.
The budget stays open in signoff/pending.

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

## CI

`env HOME= bash .ci/run` in a fresh clone of the repository took 1172 s
(19.5 minutes) of wall time on 8 cores, and 134 CPU minutes. The test-mode
bench, 15 runs of 576 cycles, takes most of it.
