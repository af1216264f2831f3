# kaycapsigma datasheet

kaycapsigma converts the difference of two sensor capacitances into a bit
stream. A second-order, single-bit switched-capacitor delta-sigma modulator
samples the sensor once a clock cycle at 512 kHz and gives one bit a cycle on
BS. The ones-density of the stream follows the capacitance difference

    density = 0.5 + 0.7 * dC / 1 pF

where the sensor has CP = 2 pF + dC on SNP and CN = 2 pF - dC on SNN, both
driven from EXC. Full scale (dC = +-0.5 pF) maps to densities of 0.85 and 0.15.
A sinc-cubed decimator by 256 turns the stream into 16-bit words at 2 kHz; it is
not part of this release.

The gain is set by the ratio of the sensor to the on-chip feedback capacitor,
so it follows the MIM capacitance of the die, which the process moves by about
11 % either way. There is no trim, so every figure below is raw.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| VREFP | input | 1.4 V | positive reference, about 6 uA, decoupled on the board |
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

## Operating conditions

| corner | process | VDD | temperature | MIM and poly |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

The sensor is modelled with 2 kOhm in series and 3 pF to ground at each pin.

## Performance

Simulated with the first integrator extracted from its layout (capacitance
only) and every other block from its schematic, 256 counted cycles after 32
settling cycles, by `signoff run signoff/kaycapsigma.toml` in the CI run of
commit ab80f77.

| parameter | condition | min | typ (tt) | max | unit |
|---|---|---|---|---|---|
| ones-density | dC = +0.25 pF, every corner | 0.6561 | 0.6718 | 0.6876 | |
| ones-density | dC = -0.5 pF | | 0.1641 | | |
| supply power | clocking included | 38.6 | 55.1 | 81.5 | uW |
| VREFP current | | 6.2 | 6.5 | 6.9 | uA |
| bias start-up | from the end of a 1 us supply ramp | | 0.66 | 0.71 | us |

Minimum and maximum are the extremes over the ss_cold and ff_hot corners. The
analog performance in the signal band (SNDR, THD and noise) comes from the
real-number model, which is not part of this release.

## Test mode

A tester can read two known densities with no sensor attached.

1. Hold TEST high. EXC, SNP and SNN are isolated from the modulator, and the
   on-chip pair (CTA = B + 2U and CTB = B) takes the place of the sensor.
2. Hold TPOL low, let 32 clock cycles pass, and count the ones in the next
   256 bits. The count must lie between 187 and 197 (density 0.73 to 0.77).
3. Take TPOL high, let 32 cycles pass, and count the next 256 bits. The count
   must lie between 59 and 69 (density 0.23 to 0.27).

A part outside either window fails. Sample BS while CLK is low. With five
mismatch samples at each corner the simulated counts stayed between 188 and
192 for TPOL low and between 64 and 67 for TPOL high (extracted first
integrator, same run as above). The MIM plates of the first integrator are
extracted with about 5 fF of wiring each beside the 357 fF of the unit, while
the test pair is still a schematic, so the simulated counts sit about one count
nearer the middle than a fully extracted die would give (an estimate from the
1.4 % of extra plate capacitance, not a simulation).

## Power

At tt the modulator draws about 31 uA from VDD, 55 uW with its clocking,
and about 6.5 uA from VREFP. The reference current is reported apart from the
supply power.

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
