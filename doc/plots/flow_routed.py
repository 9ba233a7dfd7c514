#!/usr/bin/env python3
"""Draws the routed loop logic from the flow's GDS into doc/plots/flow_routed.png (run with $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path, nargs="?",
                        default=ROOT / "build" / "flow" / "results" / "asap7" / "dpll_logic" / "base" / "6_final.gds")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "flow_routed.png")
    parser.add_argument("--pixels", type=int, default=900)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        parser.error(f"no GDS at {arguments.gds}; run the flow first (make flow)")
    if not LAYER_PROPERTIES.is_file():
        parser.error(f"no layer properties at {LAYER_PROPERTIES}")

    layout = db.Layout()
    layout.read(str(arguments.gds))
    if layout.top_cell() is None:
        parser.error(f"{arguments.gds} has no single top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.pixels, arguments.pixels)
    print(f"{arguments.output}: {layout.top_cell().name}, cell view {index}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
