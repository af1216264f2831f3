#!/usr/bin/env python3
"""Layout picture"""

# Generates doc/integrator1_layout.png from the built GDS; the PNG is never
# drawn by hand. Run through make, with the klayout module of $PYTHON_EXE:
#   render_layout.py GDS PNG

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"render_layout: {gds} is missing; run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    print(f"render_layout: {gds} -> {png}", flush=True)
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
