# kaycapsigma datasheet

kaycapsigma converts the difference of two sensor capacitances into a bit
stream and then into 16-bit words. A second-order, single-bit
switched-capacitor delta-sigma modulator samples the sensor once a clock
cycle at 512 kHz and gives one bit a cycle on BS. A sinc-cubed decimator by
256 (rtl/decimator.sv) turns the stream into 16-bit words at 2 kS/s.

The sensor has CP = 2 pF + dC on SNP and CN = 2 pF - dC on SNN, both driven
from EXC. Full scale is dC = +-0.5 pF. The gain is the ratio of the sensor to
the on-chip feedback capacitor CFB1, so it follows the MIM capacitance of the
die, which the process moves by about 11 % either way. There is no trim, so
every figure below is raw.

Each figure names the run that made it and whether it comes from the
real-number model, from the schematics, or from the extracted layout of the
first integrator with every other block from its schematic ("extracted"
below). "The CI run of commit 2fd6792" is the run that the README names.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| VREFP | input | 1.4 V | positive reference, about 6.5 uA, decoupled on the board |
| VREFN | input | 0.4 V | negative reference |
| VCM | input | 0.9 V | common-mode level |
| CLK | input | logic, 512 kHz | sampling clock; phase 1 while high |
| TEST | input | logic | high isolates EXC, SNP and SNN and selects the on-chip capacitor pair |
| TPOL | input | logic | polarity of the test pair |
| EXC | output | 0.4 to 1.4 V | drive of the sensor's common electrode |
| SNP, SNN | input | about 0.9 V | sense electrodes of the sensor |
| BS | output | logic | bit stream; each bit is set just after CLK rises and holds until the next rising edge |

Drive CLK with edges of 5 ns or faster. The references and VCM need 100 nF
to ground at the pins.

The decimator is synthesisable logic for the same supply. Connect its clk to
CLK and its bitstream to BS.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | bit clock (512 kHz), rising edge |
| reset_n | input | 1 | synchronous reset, asserted low |
| bitstream | input | 1 | modulator bit, 1 for a ones bit, taken on the rising edge of clk |
| word | output | 16 | latest word, unsigned, held between strobes |
| valid | output | 1 | high for one clock when word is new |

## Operating conditions

| corner | process | VDD | temperature | MIM and poly |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

The sensor is modelled with 2 kOhm in series and 3 pF to ground at each pin.

## Transfer

The ones-density of the stream follows the capacitance difference

    density = 0.5 + dC / (2 CFB1) = 0.5 + 0.7 dC / 1 pF

with CFB1 = 0.714 pF. Each decimator word is a sinc-cubed weighted sum S of the
last 766 bits, whose weights sum to 2^24, and

    word = floor(S x 65535 / 2^24)

so a steady density d gives a word of d x 65535 within one count. Divide a
word by 65535 to read the density back. Discard the first two words after
reset, which cover part of a window only. The filter delays the signal by
382.5 bits (0.75 ms).

| dC | density | word |
|---|---|---|
| -0.5 pF | 0.15 | 9830 |
| -0.25 pF | 0.325 | 21298 |
| 0 | 0.5 | 32767 |
| +0.25 pF | 0.675 | 44236 |
| +0.5 pF | 0.85 | 55704 |

These are the design values. The measured transfer at the corners follows.

## Performance

### Transfer and power on transistors

Extracted, 256 counted cycles after 32 settling cycles, from
`signoff run signoff/kaycapsigma.toml` in the CI run of commit 2fd6792.

| parameter | condition | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| ones-density | dC = +0.25 pF | 0.6561 | 0.6682 | 0.6874 | |
| charge balance over the same cycles | dC = +0.25 pF | 0.6557 | 0.6710 | 0.6882 | |
| ones-density | dC = -0.5 pF | | 0.1561 | | |
| supply power | clocking included | 39.4 | 55.5 | 82.2 | uW |
| VREFP current | | 6.73 | 6.44 | 6.14 | uA |
| bias start-up | from the end of a 1 us supply ramp | 0.71 | 0.66 | 0.49 | us |

### Overload recovery

When the sensor is pressed to +-0.6 pF (1.2 times full scale) and released,
the loop has not overloaded and the density is right from the release on.
Pressed to +-1 pF (twice full scale), both integrators clip, and the density
returns within 30 to 36 cycles (59 to 70 us) of the release. Each press lasts
64 cycles and is released to +-0.25 pF. A cycle counts as recovered when
every 32-cycle window from it on lies within 1.5 counts of the released
density's own steady value (the last 128 of 288 cycles).

| figure | transistors, tt | model, tt | model, ss_cold | model, ff_hot |
|---|---|---|---|---|
| cycles to recover, +0.6 to +0.25 pF | 0 | 0 | 0 | 0 |
| cycles to recover, -0.6 to -0.25 pF | 0 | 0 | 0 | 0 |
| cycles to recover, +1 to +0.25 pF | 30 | 36 | 28 | 33 |
| cycles to recover, -1 to -0.25 pF | 36 | 36 | 28 | 33 |
| largest v1 from cycle 32, differential, +-0.6 pF | 0.291 to 0.311 V | 0.286 to 0.304 V | 0.260 to 0.273 V | 0.248 to 0.256 V |
| largest v2 from cycle 32, differential, +-0.6 pF | 0.227 to 0.305 V | 0.255 to 0.283 V | 0.157 to 0.175 V | 0.789 to 0.989 V |
| largest v1 and v2, differential, +-1 pF | 1.18 V, 1.74 V | 1.17 V, 1.72 V | 1.22 V, 1.77 V | 1.11 V, 1.62 V |

These come from `make overload` at commit 285fd9f, with the comb placed on
each run's clock edges (transistors with the first integrator extracted,
model with its parameters simulated at each corner), as Measurements,
section "Overload recovery", records.

### Signal band (model)

The in-band figures come from the real-number model, described in
"Real-number model", over 65,536 samples, with its parameters simulated from
the transistors at the same corner (extracted first integrator): the gain
staircase of both OTAs, each loop's time constant and feedback factor, the
slew rate with the largest real charge step, the OTA noise densities from
.noise, and every capacitance of the charge balance. They come from `signoff
sim signoff/kaycapsigma.toml model --corner ss_cold,ff_hot`, the run that
`make plots` makes. The tone is at 101.6 Hz, and the band is 1 kHz.

Each level of the sweep runs 16 records with the noise generators on, each
from its own seed, and the SNDR is taken from the mean signal and noise power
of the 16. Every corner draws its own fixed set of seeds. Noise and
distortion are counted in bins 3 to 128 of the record (23.4 Hz to 1 kHz),
less the tone's five bins (11 to 15), and the noise estimate counts the same
121 bins.

| parameter | condition | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| peak SNDR | largest over -40 to -0.5 dBFS, mean noise power of 16 seeds | 86.5 | 85.5 | dB |
| input level at the peak | | -0.5 | -0.5 | dBFS |
| spread of one record's SNDR at the peak | standard deviation over the 16 seeds | 0.49 | 0.60 | dB |
| lowest record at the peak | | 85.5 | 84.5 | dB |
| SNDR at -3 dBFS | mean noise power of 16 seeds | 84.0 | 83.2 | dB |
| THD | -6 dBFS, harmonics 2 to 9, noise off | -100.7 | -101.4 | dBc |
| SNDR at -6 dBFS, noise off | quantization noise and distortion alone | 95.0 | 96.9 | dB |
| in-band input noise (estimate) | kT/C and OTA noise, the 121 counted bins | 15.6 | 17.3 | aF rms |
| SNR at -3 dBFS from that estimate | | 84.1 | 83.2 | dB |

The noise figure is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient. It takes
kT/C as 4 kT CX of differential charge a cycle, the first OTA's thermal noise
over the loop's noise bandwidth, and its flicker noise integrated across the
counted bins. The model injects the same sources from seeded generators, so
its SNDR includes them. At -3 dBFS the model's SNDR lies within 0.1 dB of the
SNR that the estimate gives, so the noise sources and their estimate account
for the in-band noise. With the noise generators off, the SNDR at -6 dBFS
lies 14 dB (ss_cold) and 17 dB (ff_hot) above the SNDR with them on, so the
quantization noise and the distortion add less than 0.2 dB. Each source
injected alone in the model measures within 0.2 dB of its estimate
(tests/test_model.py, 16 to 32 seeds).

Earlier figures of 88.3 and 87.0 dB stood above the estimate for two
reasons. Every level was drawn from one seed, which lies 1.8 and 1.4 dB above
the 16-seed mean at the peak, and the estimate counted flicker noise from
bin 1 while the measure started at bin 3, which put the estimate's SNR
0.6 dB too low (failure note "Model SNDR from one seed").

The bench takes 64.7 s of user CPU at ss_cold and 73.7 s at ff_hot, one
corner a run under `/usr/bin/time`, about 5 s a corner more than the
one-seed bench. The 129 records take about 16 s of that, and the parameter
simulations and the Verilator build the rest (Measurements, section "Model
noise over many seeds").

![SNDR against input level](model_sndr.png)

![Spectrum at -6 dBFS](model_spectrum.png)

Both plots come from the same run of the model bench at ss_cold and ff_hot.
The sweep draws the SNDR of the mean noise power as a line and the range of
single records as a band. The spectrum is the first seed's record at
-6 dBFS, noise on. The peak lies at the top of the sweep, so the model shows
no overload up to -0.5 dBFS. In the spectrum a full-scale sine reads 0 dBFS
in its own bin.

The model agrees with the transistors on the +0.25 pF run at every corner:
the same 288 cycles give densities within 0.0079 of each other (row
model_agreement, at most 0.016). The first integrator's leak a cycle,
measured on the transistors with the input charge held, is 0.979 to
1.002 of the model's prediction (row model_leak).

## Power

At tt the modulator draws about 31 uA from VDD, 55.6 uW with its
clocking, and about 6.42 uA from VREFP. The reference current is reported
apart from the supply power. The decimator's power is not simulated.

## Test mode

A tester can read two known densities with no sensor attached.

1. Hold TEST high. EXC, SNP and SNN are isolated from the modulator, and the
   on-chip pair (CTA = B + 2U and CTB = B) takes the place of the sensor.
2. Hold TPOL low and let 32 clock cycles pass, or 64 after power-up. Then
   count the ones in the next 256 bits, or read the decimator's fourth word
   after the settling cycles.
3. Take TPOL high and repeat.

| TPOL | design density | window in density | window in ones of 256 | window in words |
|---|---|---|---|---|
| low | 0.75 | 0.73 to 0.77 | 187 to 197 | 47,841 to 50,461 |
| high | 0.25 | 0.23 to 0.27 | 59 to 69 | 15,074 to 17,694 |

A part outside either window fails. Sample BS while CLK is low. The fourth
word after the settling cycles covers only bits of the new polarity.

With five mismatch samples at each corner, the simulated counts (extracted
first integrator, the CI run of commit 2fd6792) read 0.7421 to 0.7462 for
TPOL low and 0.2538 to 0.2579 for TPOL high. In all 15 runs one threshold
split every decision within 1.02 mV (the decision overlap, see the
measurements). A 256-cycle count
carries up to a count of residue on v1 at each end of its window, so each run
also prints the density that the input balances over the same cycles, from
v1 at the window's ends and the bits. That charge balance read
0.7431 to 0.7457 and 0.2545 to 0.2569. It sits 0.0043 to 0.0069 from the
design values, towards 0.5 on both sides, and this is a bias of the circuit,
not window noise. Most of it is the first integrator's extracted coupling
from DP to XP, which lies across CFB1 only (about 0.0042 at ff_hot). About
0.0035 of that is Magic's count of metal4 over metal3 through the MIM top
plate, which the silicon does not have. The rest is the first integrator's leak (about 0.0008), its
charge injection (about 0.0005) and the route's estimated coupling of 1.5 fF
a side (about 0.0006). Measurements, section "Coupling of DP to XP in the
first integrator", gives the evidence.

The longer wait after power-up lets the common modes settle. The second
integrator's summing nodes are tied to VCM only through CS2, which is reset
to VCM in every phase 1 and joined to them in every phase 2, so their common
mode closes about a third of its distance to rest each cycle, and the bit
pattern swings it in steady operation too. From the end of a 1 us supply
ramp, with TEST high and TPOL low, the second integrator's summing-node
common mode and both integrators' output common modes lie within their
steady envelopes (each one's range over the last third of a 320-cycle run,
widened by 2 mV) after the cycles below. The same run waits the procedure's
64 cycles and counts the next 256, as a tester does right after power-up.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| cycles to the steady envelopes (at most 48) | 24 | 28 | 21 |
| first count after the 64-cycle wait (0.73 to 0.77) | 0.7422 | 0.7461 | 0.7461 |
| summing-node common mode during the start | 0.33 to 1.21 V | 0.36 to 1.24 V | 0.33 to 1.13 V |
| second OTA's input range | 0.68 to 1.15 V | 0.69 to 1.21 V | 0.68 to 1.10 V |

These come from `signoff sim signoff/kaycapsigma.toml powerup --corner
tt,ss_cold,ff_hot` at commit 285fd9f (extracted first integrator) and `make
ota2-input` (schematic). The
input range is where the second OTA's differential gain stays at least 0.9 of
its value at VCM and its tail stays in saturation. The start takes the
summing nodes about 0.35 V below that range for the first cycle or two, where
the tail current falls to a few percent, and up to 0.06 V above it within
one phase near cycle 6. The loop still reaches its envelopes within the
counts above. At one crossing of the specification's ranges (fast
transistors, high resistors and capacitors, 1.98 V, 85 C) the earlier count,
which used a 5 mV band about the mean of the last 16 of 64 cycles, read all
64 cycles on a steady swing of the summing nodes (Measurements, section
"Power-up at the crossings"). The crossings have not been rerun with the
envelope count.

## Layout

The first integrator is drawn. Its 76 plates of CINT1 and 4 of CFB1, each one
unit U of 13.21 um square, sit in one common-centroid array inside a ring of
dummy plates, above the OTA with its common-centroid input pair, its loads,
tail, switches and common-mode feedback. It measures 58,523 um2 and carries
2,469 fF of wiring capacitance, from `signoff run signoff/integrator1.toml`,
which also passes its DRC (the kit's KLayout deck and Magic's full rules) and
LVS.

![First integrator layout](integrator1_layout.png)

The picture is rendered from the built GDS by `make picture`.

The decimator goes through the kit's stock OpenROAD flow on sky130hd by
`bash flow/run.sh` (2,065 cells on a die of 31,347 um2 cells). It routes with no violation and
meets setup and hold at the slow and fast corners with a 5 % derate at
512 kHz (doc/decimator.md).
