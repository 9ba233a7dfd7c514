#!/usr/bin/env python3
"""Copies the noise estimate's model inputs at each lock point from the model bench runs of the fitted sets into tests/cases."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from hakea import jitter, phasenoise  # noqa: E402
from copy_fits import RUNS, provenance  # noqa: E402


def bench_figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"the bench's log holds {len(found)} lines of {name}, not one")
    return float(found[0]) * 1e-12


def point(folder, log, corner, ratio):
    path = folder / f"noise_n{ratio}.json"
    record = json.loads(path.read_text())
    if record.get("corner") != corner or record.get("ratio") != ratio:
        raise SystemExit(f"{path}: holds {record.get('corner')!r} at N = {record.get('ratio')!r}")
    frequencies = np.array(record["frequencies_hz"])
    output = np.array(record["sources"]["output"])
    if not np.allclose(output, output[0], rtol=1e-12):
        raise SystemExit(f"{path}: the output restorer's density is not white")
    shares = [phasenoise.integrate(frequencies, np.array(density), jitter.LOW, jitter.HIGH)
              for density in record["sources"].values()]
    linear = math.sqrt(sum(share ** 2 for share in shares) + record["limit_cycles_s"] ** 2)
    return {
        "ratio": ratio,
        "f0_hz": record["f0_hz"],
        "model_noise": record["model_noise"],
        "output_sigma_s": math.sqrt(output[0] * record["f0_hz"] / 2),
        "limit_cycles_s": record["limit_cycles_s"],
        "linear_s": linear,
        "bench_linear_s": bench_figure(log, f"jitter_linear_ps_n{ratio}"),
        "bench_edges_s": bench_figure(log, f"jitter_edges_ps_n{ratio}"),
    }


def copy(corner, run, commit):
    folder = ROOT / run / "spec" / "model" / corner
    log = (folder / "command.log").read_text()
    record = {"source": provenance(corner, run, commit, "tests/cases/copy_noise.py"), "corner": corner,
              "points": [point(folder, log, corner, ratio) for ratio in jitter.RATIOS]}
    target = ROOT / "tests" / "cases" / f"noise_{corner}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    return target


def main():
    for corner, (run, commit) in RUNS.items():
        print(copy(corner, run, commit).relative_to(ROOT))


if __name__ == "__main__":
    main()
