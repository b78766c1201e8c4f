#!/usr/bin/env python3
"""Generates doc/routed_logic.png, the routed logic's metal from the flow's GDS

Run it with $PYTHON_EXE, which has the klayout module, after make flow:
$PYTHON_EXE doc/plots/routed_logic.py [GDS]
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build/flow/orfs/work/results/6_final.gds"
OUTPUT = ROOT / "doc/routed_logic.png"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms/asap7/KLayout/asap7.lyp"
SIZE = 640
SHOWN = re.compile(r"\s(M[2-6]|V[1-5]) drawing$")
COLOURS = {"M2": 0x1f77b4, "M3": 0xd62728, "M4": 0x2ca02c, "M5": 0xff7f0e, "M6": 0x9467bd}
VIA_COLOUR = 0x202020


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.is_file():
        sys.exit(f"routed_logic: {gds} is missing, run make flow first")
    print(f"routed_logic: drawing {gds}", flush=True)

    # Load the layout with the kit's layer names
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Show the routing metal and vias only, because M1 and the cells' own layers hide the wires
    shown = 0
    for layer in view.each_layer():
        match = SHOWN.search(layer.name)
        layer.visible = bool(match)
        if match:
            colour = COLOURS.get(match.group(1), VIA_COLOUR)
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 0
            shown += 1
    if shown == 0:
        sys.exit("routed_logic: no metal layer matched the layer properties")

    # Write the image
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(str(OUTPUT), SIZE, SIZE, 0, 0, 0, db.DBox(), False)
    size = OUTPUT.stat().st_size
    print(f"routed_logic: wrote {OUTPUT.relative_to(ROOT)}, {size / 1024:.0f} kB, "
          f"{shown} layers shown")
    if size > 150 * 1024:
        sys.exit("routed_logic: the image is over 150 kB")


if __name__ == "__main__":
    main()
