#!/usr/bin/env python3
"""DP to XP coupling of the drawn first integrator"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic"
LAYERS = {"m3": (70, 20), "m4": (71, 20), "capm": (89, 44)}
PAIRS = [("XP", "DP"), ("XN", "DN")]

# Read the layout and flatten it, the start of every script on the drawn cell
FLAT_START = """drc off
gds read {gds}
load integrator1
select top cell
flatten flat
load flat
units microns
"""

NETS_SCRIPT = FLAT_START + """{selects}
{writes}
quit -noprompt
"""

EXTRACT_SCRIPT = FLAT_START + """{erase}
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o flat.spice
quit -noprompt
"""

ROUTE_SCRIPT = """drc off
units microns
load route -silent
edit
box values 0 0 0.5 {length}
paint m3
label XP c m3
{shield}
box values {x} 0 {x_end} {length}
paint m3
label DP c m3
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o route.spice
quit -noprompt
"""


def magic(folder, script, rcfile):
    """Run one batch Magic script in its folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"dp_xp_coupling: Magic failed in {folder}")


def labels(gds):
    """Positions of the port labels in the top cell, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    return found


def regions(gds):
    """Merged regions of one net's layers, and the database unit."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    out = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        out[name] = region
    return out, layout.dbu


def coupling(netlist, first, second):
    """Sum of the capacitors between two nets in an ext2spice netlist, in fF."""
    total = 0.0
    found = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and {words[1], words[2]} == {first, second}:
            total += float(re.sub(r"f$", "", words[3]))
            found = True
    if not found:
        sys.exit(f"dp_xp_coupling: no capacitor between {first} and {second} in {netlist}")
    return total


def shielded_rules(folder):
    """Copy the kit's rules and magicrc with the MIM planes between the metals."""
    rules = (PDK / "sky130A.tech").read_text()
    order = ["metal3 \t6", "metal4 \t7", "metal5 \t8", "metali\t9", "block      10",
             "comment    11", "cap1       12", "cap2       13"]
    wanted = ["metal3 \t6", "cap1 \t7", "metal4 \t8", "cap2 \t9", "metal5 \t10",
              "metali\t11", "block      12", "comment    13"]
    old = "\n".join(f" planeorder {entry}" for entry in order)
    if old not in rules:
        sys.exit("dp_xp_coupling: the kit's plane order is not the one this script edits")
    new = "\n".join(f" planeorder {entry}" for entry in wanted)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "shielded.tech").write_text(rules.replace(old, new))
    rc = (PDK / "sky130A.magicrc").read_text()
    rc = re.sub(r"tech load \S+", f"tech load {folder / 'shielded.tech'}", rc)
    (folder / "shielded.magicrc").write_text(rc)
    return folder / "shielded.magicrc"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/integrator1.gds")
    parser.add_argument("--out", default="build/coupling")
    args = parser.parse_args()
    gds = Path(args.gds).resolve()
    out = Path(args.out).resolve()
    rcfile = PDK / "sky130A.magicrc"

    # Select each net in the flattened layout and write it alone
    print("dp_xp_coupling: selecting the nets", flush=True)
    places = labels(gds)
    nets = [net for pair in PAIRS for net in pair]
    selects = "\n".join(f"load flat\nselect clear\nbox values {places[n][0]} {places[n][1]} "
                        f"{places[n][0]} {places[n][1]}\nselect net\nselect save net_{n}" for n in nets)
    writes = "\n".join(f"load net_{n}\ngds write net_{n}.gds" for n in nets)
    magic(out / "nets", NETS_SCRIPT.format(gds=gds, selects=selects, writes=writes), rcfile)

    # Measure the metal4 of each top-plate net over its bottom plate's metal3
    strips = []
    for top, bottom in PAIRS:
        upper, dbu = regions(out / "nets" / f"net_{top}.gds")
        lower, _ = regions(out / "nets" / f"net_{bottom}.gds")
        over = upper["m4"] & lower["m3"]
        area = over.area() * dbu * dbu
        edge = over.perimeter() * dbu
        crossing = (lower["m4"] & upper["m3"]).area() * dbu * dbu
        print(f"{top} metal4 over {bottom} metal3: {over.count()} pieces, {area:.2f} um2, {edge:.2f} um of edge; "
              f"{bottom} metal4 over {top} metal3: {crossing:.2f} um2", flush=True)
        print(f"  Magic's rules (84.03 aF/um2, 70.52 aF/um): {area * 0.08403 + edge * 0.07052:.2f} fF", flush=True)
        for piece in over.each():
            box = piece.bbox()
            strips.append([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu])

    # Extract the layout as drawn, with shielding rules, and with the strips erased
    erase = "\n".join(f"box values {a:.3f} {b:.3f} {c:.3f} {d:.3f}\nerase m4\nerase via3" for a, b, c, d in strips)
    runs = [
        ("as drawn", "drawn", "", rcfile),
        ("MIM plane between metal3 and metal4", "shielded", "", shielded_rules(out / "shielded")),
        ("strips over the feedback plates erased", "erased", erase, rcfile),
    ]
    for title, folder, edit, rc in runs:
        print(f"dp_xp_coupling: extracting {title}", flush=True)
        magic(out / folder, EXTRACT_SCRIPT.format(gds=gds, erase=edit), rc)
        figures = ", ".join(f"{b} to {t} {coupling(out / folder / 'flat.spice', t, b):.2f} fF" for t, b in PAIRS)
        print(f"{title}: {figures}", flush=True)


    # Extract two 600 um metal3 wires of the route at several spacings
    for gap, shielded in [(2.0, False), (5.0, False), (8.0, False), (2.0, True)]:
        x = 0.5 + gap
        shield = ""
        if shielded:
            shield = f"box values {x} 0 {x + 0.5} 600\npaint m3\nlabel VSS c m3"
            x += 0.5 + gap
        folder = out / f"route_{gap:g}{'_shielded' if shielded else ''}"
        magic(folder, ROUTE_SCRIPT.format(length=600, shield=shield, x=x, x_end=x + 0.5), rcfile)
        netlist = (folder / "route.spice").read_text()
        found = [float(m) for m in re.findall(r"(?m)^C\S* (?:DP XP|XP DP) ([\d.e+-]+)f", netlist)]
        ground = re.findall(r"(?m)^C\S* (?:XP VSUBS|VSUBS XP) ([\d.e+-]+)f", netlist)
        if not ground:
            sys.exit(f"dp_xp_coupling: no ground capacitance of XP in {folder}")
        words = "with a grounded wire between" if shielded else "apart"
        print(f"route, two 0.5 um metal3 wires 600 um long, {gap:g} um {words}: "
              f"DP to XP {sum(found):.2f} fF, XP to substrate {float(ground[0]):.2f} fF", flush=True)


if __name__ == "__main__":
    main()
