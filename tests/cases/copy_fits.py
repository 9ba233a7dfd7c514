#!/usr/bin/env python3
"""Copies the model bench's fitted sets into tests/cases, each with a record of the run it came from."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from hakea import fit  # noqa: E402

DATE = "2026-12-23"
# the model bench run by hand at each corner, with the TDC's mismatch drawn from eight seeds
# (failure note 67); ss_hot ran again after a draw there needed more runs
RUNS = {
    "tt": ("/work/runs/port-model-tt", "7a32c4d"),
    "ss_hot": ("/work/runs/port-model-ss_hot", "19af949"),
    "ff_cold": ("/work/runs/port-model-ff_cold", "7a32c4d"),
}
SPICE_TREE = "15b39d5"


def provenance(corner, run, commit, written_by):
    """The record of the model bench run that a copied file came from."""
    return {
        "run": run,
        "command": f"signoff sim signoff/hakea.toml model --corner {corner}",
        "date": DATE,
        "commit": commit,
        "spice_tree": SPICE_TREE,
        "netlist": "schematic",
        "written_by": written_by,
    }


def copy(corner, run, commit):
    source = ROOT / run / "spec" / "model" / corner / "model_fit.json"
    record = json.loads(source.read_text())
    if record.get("corner") != corner:
        raise SystemExit(f"{source}: holds corner {record.get('corner')!r}, not {corner!r}")
    target = ROOT / "tests" / "cases" / f"fit_{corner}.json"
    source_record = provenance(corner, run, commit, "tests/cases/copy_fits.py")
    target.write_text(json.dumps({"source": source_record} | record, indent=1) + "\n")

    # the copy must still load as a fit
    fit.load(target)
    return target


def main():
    for corner, (run, commit) in RUNS.items():
        print(copy(corner, run, commit).relative_to(ROOT))


if __name__ == "__main__":
    main()
