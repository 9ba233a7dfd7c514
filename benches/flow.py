#!/usr/bin/env python3
"""Flow bench: the loop logic through the stock OpenROAD flow on ASAP7, with its slack, routing and power."""

import argparse
import contextlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """Something that leaves a figure unmeasured."""


# report sections

def sections(text):
    """The report's sections by their '== name' headings; a heading given twice is an error."""
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (\w+(?: \w+)?)\s*", line)
        if heading:
            name = heading.group(1)
            if name in found:
                raise BenchError(f"the report has the section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def section(found, name):
    if name not in found:
        raise BenchError(f"the report has no section '{name}'")
    return found[name]


def time_unit_ns(lines):
    """Nanoseconds in one of the report's time units, from report_units."""
    units = [re.fullmatch(r"\s*time\s+1(\w+)\s*", line) for line in lines]
    units = [match.group(1) for match in units if match]
    if len(units) != 1 or units[0] not in TIME_UNITS:
        raise BenchError(f"the report's time unit is unreadable: {units or 'none given'}")
    return TIME_UNITS[units[0]]


def worst_slack(lines, kind):
    """The one 'worst slack max|min X' line of a section, in the report's units."""
    pattern = re.compile(rf"worst slack {kind} ({NUMBER})")
    values = []
    for line in lines:
        if not line.strip():
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise BenchError(f"unparsed line in a {kind} slack section: {line!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"a {kind} slack section holds {len(values)} values, not one")
    return values[0]


def slacks_ns(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    found = sections(text)
    scale = time_unit_ns(section(found, "units"))
    setup = min(worst_slack(section(found, f"setup {corner}"), "max") for corner in CORNERS)
    hold = min(worst_slack(section(found, f"hold {corner}"), "min") for corner in CORNERS)
    return setup * scale, hold * scale


def power_w(text):
    """Total power from report_power's table at the typical corner, in W."""
    lines = section(sections(text), "power typical")
    if not any("(Watts)" in line for line in lines):
        raise BenchError("the power table does not give its unit in watts")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise BenchError(f"the power table has {len(totals)} Total rows, not one")
    values = totals[0].split()[1:]
    if len(values) < 4 or not all(re.fullmatch(NUMBER, value) for value in values[:4]):
        raise BenchError(f"unparsed power row: {totals[0]!r}")
    internal, switching, leakage, total = (float(value) for value in values[:4])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise BenchError(f"the power row does not add up: {totals[0]!r}")
    return total


def route_violations(text):
    """Violations left by the detailed router, from the last count of its route log."""
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", text):
        raise BenchError("the detailed route log does not end its routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise BenchError("the detailed route log gives no count of violations")
    return int(counts[-1])


def figures(report, route_log):
    setup, hold = slacks_ns(report)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": route_violations(route_log),
            "power_uw": power_w(report) * 1e6}


def lines(values):
    return [f"setup_slack_ns = {values['setup_slack_ns']:.4f}", f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
            f"route_violations = {values['route_violations']}", f"power_uw = {values['power_uw']:.2f}"]


# run

def run_flow(folder, threads):
    environment = dict(os.environ, FLOW_THREADS=str(threads))
    done = subprocess.run(["bash", str(SCRIPT), str(folder)], env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the flow stopped with code {done.returncode}:\n{done.stderr[-3000:]}")
    report = folder / "report.txt"
    route_logs = sorted(folder.glob("logs/asap7/*/base/5_2_route.log"))
    if not report.exists() or len(route_logs) != 1:
        raise BenchError(f"the flow left no report or not one route log in {folder}")
    return report.read_text(errors="replace"), route_logs[0].read_text(errors="replace")


def main():
    spice.background()
    spice.account()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--threads", type=int, default=2, help="threads of the flow's tools")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    if arguments.threads < 1:
        parser.error("--threads must be at least 1")
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    began = time.perf_counter()
    try:
        # one shared run slot for each of the flow's threads
        with contextlib.ExitStack() as slots:
            for _ in range(arguments.threads):
                slots.enter_context(spice.slot())
            values = figures(*run_flow(folder, arguments.threads))
    except BenchError as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1
    for line in lines(values):
        print(line, flush=True)
    print(f"flow bench: {time.perf_counter() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
