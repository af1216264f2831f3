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
below). the CI run of commit f1d5e42 names the CI run in the README.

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
`signoff run signoff/kaycapsigma.toml` in the CI run of commit f1d5e42.

| parameter | condition | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| ones-density | dC = +0.25 pF | 0.6565 | 0.6718 | 0.6915 | |
| ones-density | dC = -0.5 pF | | 0.1561 | | |
| supply power | clocking included | 39.5 | 55.4 | 81.8 | uW |
| VREFP current | | 6.71 | 6.43 | 6.13 | uA |
| bias start-up | from the end of a 1 us supply ramp | 0.71 | 0.66 | 0.49 | us |

### Signal band (model)

The in-band figures come from the real-number model (doc/model.md) over
65,536 samples, with its parameters simulated from the transistors at the
same corner (extracted first integrator): the gain staircase of both OTAs,
each loop's time constant and feedback factor, the slew rate with the
largest real charge step, the OTA noise densities from .noise, and every
capacitance of the charge balance, from `signoff run
signoff/kaycapsigma.toml` (bench model) in the CI run of commit f1d5e42. The tone is at
101.6 Hz, and the band is 1 kHz.

| parameter | condition | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| peak SNDR | largest over -40 to -0.5 dBFS, noise on | 88.3 | 87.0 | dB |
| input level at the peak | | -0.5 | -0.5 | dBFS |
| THD | -6 dBFS, harmonics 2 to 9, noise off | -100.7 | -101.4 | dBc |
| in-band input noise (estimate) | kT/C and OTA noise, fclk/65,536 to 1 kHz | 16.8 | 18.5 | aF rms |
| SNR at -3 dBFS from that estimate | | 83.5 | 82.6 | dB |

The noise figure is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient. It takes
kT/C as 4 kT CX of differential charge a cycle, the first OTA's thermal noise
over the loop's noise bandwidth, and its flicker noise from the first bin of
the record to 1 kHz. The model injects the same sources from seeded
generators, so its SNDR includes them. Its SNDR at -3 dBFS (about 86 dB at
ss_cold and 85 dB at ff_hot in the sweep) lies about 2 dB above the SNR that
the estimate gives there. Leaving out the lowest bins of the record explains
less than 0.5 dB of that, and the rest was not analysed.

![SNDR against input level](model_sndr.png)

![Spectrum at -6 dBFS](model_spectrum.png)

Both plots come from the model bench at ss_cold and ff_hot, made by
`make plots`, whose runs gave the same figures as the CI run. The peak lies
at the top of the sweep, so the model shows no overload up to -0.5 dBFS. In
the spectrum a full-scale sine reads 0 dBFS in its own bin.

The model agrees with the transistors on the +0.25 pF run at every corner:
the same 288 cycles give densities within 0.0041 of each other (row
model_agreement, at most 0.016). The first integrator's leak a cycle,
measured on the transistors with the input charge held, is 0.979 to
1.002 of the model's prediction (row model_leak).

## Power

At tt the modulator draws about 31 uA from VDD, 55.4 uW with its
clocking, and about 6.43 uA from VREFP. The reference current is reported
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
word after the settling cycles covers only bits of the new polarity. With
five mismatch samples at each corner, the simulated densities (extracted,
the CI run of commit f1d5e42) stayed between 0.7343 and 0.7501 for TPOL low and
between 0.2461 and 0.2655 for TPOL high. These CI runs keep the loose
tolerance of doc/measurements.md, under which some comparator decisions go
the wrong way and a count can move by up to three. The same 15 samples at
the tighter tolerance read 0.7345 to 0.7501 and 0.2538 to 0.2579.

The longer wait after power-up lets the common modes settle. The summing
nodes of the second integrator start far from VCM, and their common mode is
set by charge alone, so it closes only about 30 % of its distance to rest
each cycle. From the end of a 1 us supply ramp, with TEST high, the second
integrator's summing-node common mode and both integrators' output common
modes stay within 5 mV of their resting values after the cycles below.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| cycles to settled common modes (at most 48) | 22 | 36 | 20 |

These come from `signoff sim signoff/kaycapsigma.toml powerup --corner
tt,ss_cold,ff_hot` with the first integrator extracted and every other cell
from its schematic. At ss_cold the common mode swings by up to 30 mV between
cycles 20 and 35 before it rests, which sets the worst figure.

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
