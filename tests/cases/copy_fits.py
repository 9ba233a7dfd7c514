#!/usr/bin/env python3
"""Copies the model bench's fitted sets into tests/cases, each with a record of the run it came from."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from hakea import fit  # noqa: E402

DATE = "2026-12-22"
# the model bench run by hand at each corner, one after another, with the TDC's thresholds of
# codes -4 to +4 bisected to 0.25 ps (failure note 64)
RUNS = {
    "tt": "/tmp/m12/model-tt",
    "ss_hot": "/tmp/m12/model-ss_hot",
    "ff_cold": "/tmp/m12/model-ff_cold",
}
COMMIT = "65204b3"
SPICE_TREE = "15b39d5"


def copy(corner, run):
    source = ROOT / run / "spec" / "model" / corner / "model_fit.json"
    record = json.loads(source.read_text())
    if record.get("corner") != corner:
        raise SystemExit(f"{source}: holds corner {record.get('corner')!r}, not {corner!r}")
    provenance = {
        "run": run,
        "command": f"signoff sim signoff/hakea.toml model --corner {corner}",
        "date": DATE,
        "commit": COMMIT,
        "spice_tree": SPICE_TREE,
        "netlist": "schematic",
        "written_by": "tests/cases/copy_fits.py",
    }
    target = ROOT / "tests" / "cases" / f"fit_{corner}.json"
    target.write_text(json.dumps({"source": provenance} | record, indent=1) + "\n")

    # the copy must still load as a fit
    fit.load(target)
    return target


def main():
    for corner, run in RUNS.items():
        print(copy(corner, run).relative_to(ROOT))


if __name__ == "__main__":
    main()
