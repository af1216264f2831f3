#!/usr/bin/env python3
"""Decision-overlap cases"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
FCLK = 512e3
VDD = 1.8
VCM = 0.9


def staircase(levels, late=None):
    """PWL points that step to each cycle's level between 1 and 2 ns into the cycle."""
    points = [f"0 {levels[0]:.5f}"]
    for k in range(1, len(levels)):
        start = k / FCLK
        points.append(f"{start + 1e-9:.6e} {levels[k - 1]:.5f}")
        points.append(f"{start + 2e-9:.6e} {levels[k]:.5f}")
        if late and late[0] == k:
            points.append(f"{start + late[1]:.6e} {levels[k]:.5f}")
            points.append(f"{start + late[1] + 1e-9:.6e} {late[2]:.5f}")
            levels[k] = late[2]
    lines, row = [], []
    for point in points:
        row.append(point)
        if len(row) == 6:
            lines.append(" ".join(row))
            row = []
    if row:
        lines.append(" ".join(row))
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(title, header, v2_mv, bits, v2n_node="xchip.v2n", swap=False, late=None):
    """One case: ten cycles of v2 and the bit, cycles 2 to 9 read."""
    sign = -1 if swap else 1
    v2p = [VCM + sign * v / 2000 for v in v2_mv]
    if late:
        late = (late[0], late[1], VCM + sign * late[2] / 1000)
    v2n = [VCM - sign * v / 2000 for v in v2_mv]
    bs = [VDD * b for b in bits]
    comment = "\n".join(f"* {line}" for line in header)
    return f"""{title}
* Written by tests/make_decision_cases.py.
{comment}
.param vdd={VDD} fclk={FCLK:g} settle=2 decided=10
vbs bs 0 {staircase(bs)}
vv2p xchip.v2p 0 {staircase(v2p, late)}
vv2n {v2n_node} 0 {staircase(v2n)}
vp1 xchip.xcore.p1 0 0
rbs bs 0 1meg
.include ../../benches/measure/decision_hold.spice
.control
let run_stop = decided / fclk + 10e-9
tran 10n $&run_stop
.include ../../benches/measure/decisions.spice
.endc
.end
"""


def main():
    print("make_decision_cases: writing the decision-overlap cases")

    # Write a clean threshold at +8 mV, the same with v2's nodes swapped, and a missing node
    clean_v2 = [60, 60, 60, -80, 5, 11, -10, 150, 7, -150]
    clean_bits = [1, 1, 1, 0, 0, 1, 0, 1, 0, 0]
    listing = ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
               "to 9 are read. v2 (mV) is +60, -80, +5, +11, -10, +150, +7, -150 and the",
               "bit is 1, 0, 0, 1, 0, 1, 0, 0, as a comparator with its threshold at +8 mV",
               "decides. The highest zero is at +7 mV and the lowest one at +11 mV")
    cases = {
        "decisions_known": deck("Known-answer decision overlap of a clean threshold",
                                listing + ("(overlap -4 mV).",), clean_v2, clean_bits),
        "decisions_swapped": deck("Decision overlap with v2's nodes swapped",
                                  listing + ("before the swap. With v2p and v2n swapped, the zeros lie at +80, -5,",
                                             "+10, -7 and +150 mV and the ones at -60, -11 and -150 mV (overlap +300 mV)."),
                                  clean_v2, clean_bits, swap=True),
        "decisions_no_node": deck("Decision overlap with no v2n node, which must fail",
                                  listing + ("(overlap -4 mV), but v2n is missing.",),
                                  clean_v2, clean_bits, v2n_node="v2n_other"),
    }

    # Write the kept bit of the comb-pitch failure among clean decisions
    kept_v2 = [100, 100, 60, -80, 20, -13.1, -30, 3, -2, 150]
    kept_bits = [1, 1, 1, 0, 1, 1, 0, 1, 0, 1]
    cases["decisions_kept_bit"] = deck(
        "Decision overlap of a latch that kept the old bit against 13.1 mV",
        ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
         "to 9 are read. v2 (mV) is +60, -80, +20, -13.1, -30, +3, -2, +150 and the",
         "bit is 1, 0, 1, 1, 0, 1, 0, 1. Every decision follows a threshold near 0 mV",
         "except cycle 5, which keeps the one of cycle 4 against -13.1 mV, as in the",
         "modulator run of the comb-pitch failure. The highest zero is at -2 mV and",
         "the lowest one at -13.1 mV (overlap +11.1 mV), above the overlap rows' bound."),
        kept_v2, kept_bits)

    # Write a run that never decides a zero
    cases["decisions_one_kind"] = deck(
        "Decision overlap of a run with no zero, which must fail",
        ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
         "to 9 are read. v2 (mV) is +60, -80, +5, +11, -10, +150, +7, -150 and the bit",
         "stays 1, so there is no zero and no threshold to judge."),
        clean_v2, [1] * 10)

    # Write a drift of v2 after the hold
    drift_v2 = [100, 100, 35, -35, 45, -45, 12, -20, 100, -100]
    drift_bits = [1, 1, 1, 0, 1, 0, 1, 0, 1, 0]
    cases["decisions_drift"] = deck(
        "Decision overlap and drift of v2 after the hold",
        ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
         "to 9 are read. v2 (mV) is +35, -35, +45, -45, +12, -20, +100, -100 and the",
         "bit is 1, 0, 1, 0, 1, 0, 1, 0. The highest zero is at -20 mV and the lowest",
         "one at +12 mV (overlap -32 mV). v2p rises by 1.5 mV 30 ns into cycle 8,",
         "after the hold, so v2 drifts by 1.5 mV before the latest strobe and the held",
         "+100 mV stays. The hold settles within 4 ns to about 0.05 mV of a 145 mV step."),
        drift_v2, drift_bits, late=(8, 30e-9, 100 / 2 + 1.5))

    for name, text in cases.items():
        (CASES / f"{name}.spice").write_text(text)
        print(f"make_decision_cases: wrote tests/cases/{name}.spice")


if __name__ == "__main__":
    main()
