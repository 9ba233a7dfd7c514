#!/usr/bin/env python3
"""Draws the routed loop logic's metal from the flow's GDS into doc/plots/flow_routed.png (run with $PYTHON_EXE)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
DEFAULT_GDS = ROOT / "build" / "flow" / "spec" / "flow" / "tt" / "results" / "asap7" / "dpll_logic" / "base" / "6_final.gds"

# ASAP7's metal layers in GDS numbers, datatype 0, lowest first
METALS = [("M1", 19, 0x9e9e9e), ("M2", 20, 0x1f77b4), ("M3", 30, 0xd62728), ("M4", 40, 0x2ca02c),
          ("M5", 50, 0xff7f0e), ("M6", 60, 0x9467bd), ("M7", 70, 0x8c564b)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path, nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "flow_routed.png")
    parser.add_argument("--pixels", type=int, default=700)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        parser.error(f"no GDS at {arguments.gds}; run the flow first (make flow)")

    layout = db.Layout()
    layout.read(str(arguments.gds))
    # The router may leave the top metal unused, but M1 to M6 always carry the rails and the grid
    found = {(info.layer, info.datatype) for info in layout.layer_infos()}
    missing = [name for name, number, _ in METALS[:-1] if (number, 0) not in found]
    if missing:
        parser.error(f"{arguments.gds} has no shapes on {', '.join(missing)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(arguments.gds), False)
    view.clear_layers()
    for name, number, color in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.pixels, arguments.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
