#!/usr/bin/env python3
"""Decision-count cases"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
MEASURE = HERE.parent / "benches" / "measure" / "decisions.spice"
FCLK = 512e3
VDD = 1.8
VCM = 0.9


def band_mv():
    """Read the decision band from the measure."""
    text = MEASURE.read_text()
    found = re.search(r"^\.param decision_band=([0-9.]+)m\b", text, re.M)
    if not found:
        raise SystemExit(f"no decision_band in millivolts in {MEASURE}")
    return float(found.group(1))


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
.tran 10n {{decided/fclk+10n}}
.include ../../benches/measure/decisions.spice
.end
"""


def main():
    band = band_mv()
    print(f"make_decision_cases: band {band:g} mV")

    # Write the known count, the swapped nodes and the missing node
    known_v2 = [60, 60, 60, -80, 100, -70, 10, -10, 150, -150]
    known_bits = [1, 1, 1, 1, 1, 0, 0, 1, 0, 0]
    listing = ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
               "to 9 are read. v2 (mV) is +60, -80, +100, -70, +10, -10, +150, -150 and the",
               "bit is 1, 1, 1, 0, 0, 1, 0, 0, so cycles 3 and 8 disagree, and cycles 6 and",
               f"7 lie inside the {band:g} mV band and are not counted")
    cases = {
        "decisions_known": deck("Known-answer count of wrong decisions",
                                listing[:-1] + (listing[-1] + ": 2 wrong decisions.",),
                                known_v2, known_bits),
        "decisions_swapped": deck("Wrong decisions with v2's nodes swapped",
                                  listing + ("With v2p and v2n swapped, cycles 2, 4, 5 and 9 disagree instead: 4",
                                             "wrong decisions."),
                                  known_v2, known_bits, swap=True),
        "decisions_no_node": deck("Wrong decisions with no v2n node, which must fail",
                                  listing[:-1] + (listing[-1] + ": 2 wrong decisions.",),
                                  known_v2, known_bits, v2n_node="v2n_other"),
    }

    # Write decisions just inside and just outside the band
    inside, outside = band - 5, band + 5
    band_v2 = [100, 100, inside, -inside, outside, -outside, inside, -outside, 100, -100]
    band_bits = [1, 1, 0, 1, 0, 1, 1, 0, 1, 0]
    cases["decisions_band"] = deck(
        "Wrong decisions at the edge of the band",
        ("Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2",
         f"to 9 are read. v2 (mV) is +{inside:g}, -{inside:g}, +{outside:g}, -{outside:g}, +{inside:g}, -{outside:g}, +100,",
         "-100 and the bit is 0, 1, 0, 1, 1, 0, 1, 0. Cycles 2 and 3 disagree inside",
         f"the {band:g} mV band and are not counted, cycles 4 and 5 disagree outside",
         "it, and the rest agree: 2 wrong decisions. v2p rises by 1.5 mV 30 ns into",
         "cycle 8, after the hold, so v2 drifts by 1.5 mV before the latest strobe. The",
         "hold settles within 4 ns to about 0.05 mV of a 145 mV step."),
        band_v2, band_bits, late=(8, 30e-9, 100 / 2 + 1.5))

    for name, text in cases.items():
        (CASES / f"{name}.spice").write_text(text)
        print(f"make_decision_cases: wrote tests/cases/{name}.spice")


if __name__ == "__main__":
    main()
