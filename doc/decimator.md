# Decimator

The decimator (rtl/decimator.sv) turns the modulator's bit stream into 16-bit
words at 2 kS/s. It is a sinc-cubed filter by 256. Three integrators run at
the 512 kHz bit clock, and three combs run once every 256 bits, on the clock
edge that takes the last bit of each block. Every register of the datapath is
25 bits wide, because a window of ones sums to 2^24. The integrators wrap
modulo 2^25, and the combs remove the wrap exactly.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | bit clock (512 kHz), rising edge |
| reset_n | input | 1 | synchronous reset, asserted low |
| bitstream | input | 1 | modulator bit (1 for a ones bit), taken on the rising edge of clk |
| word | output | 16 | latest word, unsigned, held between strobes |
| valid | output | 1 | high for one clock when word is new |

Connect bitstream to BS and clk to CLK. BS changes just after CLK rises, so
each rising edge takes the bit of the cycle before.

## Word

Each word is a weighted sum S of the last 766 bits, with the sinc-cubed
weights of a filter by 256. The weights sum to 2^24, so S = d x 2^24 for a
steady ones-density d. The word is

    word = floor(S x 65535 / 2^24)

clamped at 65535. A pattern that repeats within 256 bits gives exactly the
words below. A modulator stream gives words that scatter around them by its
shaped quantization noise. To read a density back, divide the word by 65535.
The error is below 1/65535.

| ones-density | word |
|---|---|
| 0 | 0 |
| 0.15 (full scale, -0.5 pF) | 9830 |
| 0.25 (TEST, TPOL high) | 16383 |
| 0.5 | 32767 |
| 0.675 (+0.25 pF) | 44236 |
| 0.75 (TEST, TPOL low) | 49151 |
| 0.85 (full scale, +0.5 pF) | 55704 |
| 1 | 65535 |

## Timing

After reset_n is released, the first rising edge with reset_n high takes bit 0.
Word k (counted from 1) covers the bits up to bit 256k - 1 and appears, with
valid high, on the clock edge that takes that bit. Bits before the reset count
as zeros, so words 1 and 2 cover part of a window only. Discard them, and use
words from the third on. The filter delays the signal by 382.5 bits (0.75 ms).

Reset clears every register. Assert reset_n for at least one rising edge of
clk.

## Verification

`bash tests/logic/run.sh` runs the testbench and the reset test in Icarus
Verilog. The testbench drives directed streams (all zeros, all ones, the TEST
densities 0.75 and 0.25, 0.5, two steps, a reset inside a word and a
pseudo-random stream) and the real-number modulator model across full scale,
in TEST mode and on a ramp. The model runs there at its nominal stimulus set
(model/nominal.txt) with its noise off, as a stimulus that is never judged. It checks every clock. Each word must equal a
direct sinc-cubed sum of the bits, computed in the testbench from three
convolved boxcars, and the word of a repeating pattern must reach the value in
the table above from the third word on. The reset test counts every unknown
output bit at each clock, from the first clock with reset asserted, over four
words.

`bash flow/run.sh` takes the decimator through the OpenROAD flow on sky130hd,
repaired at the slow and the fast corner with a hold margin of 0.2 ns. It then
times the routed layout with OpenSTA, one corner Liberty at a time, with the
extracted parasitics and a 5 % derate on cells and nets. The slow corner is ss at -40 C and 1.60 V, and
the fast corner is ff at -40 C and 1.95 V. Each port has a fifth of the
512 kHz period outside the block. The earliest change of the bit is taken as
10 ns after the rising edge of the clock.

| check | figure | result |
|---|---|---|
| testbench, 123 words | bench_failures | 0 |
| reset test | reset_unknowns | 0 |
| detailed route | route_violations | 0 |
| setup, slow corner | setup_slack_slow_ns | 1535.2 ns |
| hold, slow corner | hold_slack_slow_ns | 1.09 ns |
| setup, fast corner | setup_slack_fast_ns | 1555.2 ns |
| hold, fast corner | hold_slack_fast_ns | 0.20 ns |

The planted fault tests/faults/comb_sign.patch makes the second comb add
instead of subtract. The testbench then counts 92 failures.
