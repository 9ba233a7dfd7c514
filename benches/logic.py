#!/usr/bin/env python3
"""Logic bench: every case of the loop logic closed around the plant under cocotb and Icarus, and the reset test."""

import argparse
import contextlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COCOTB = ROOT / "tests" / "cocotb"
for folder in (COCOTB, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import logic_cases  # noqa: E402
from hakea import logic, spice  # noqa: E402

SOURCES = [ROOT / name for name in logic.SOURCES]
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
TOP = "dpll_logic"
BENCH_MODULE = "logic_bench"
TIMESCALE = ("1ns", "1ps")
PERIOD_US = 4e-3


class BenchError(RuntimeError):
    """Something that leaves a figure unmeasured."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def tail(path, characters=3000):
    path = Path(path)
    return path.read_text(errors="replace")[-characters:] if path.exists() else f"(no {path.name})"


# results

def read_outcomes(text, names):
    """One outcome per case, in the order asked for, from the simulator's result lines."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            record = json.loads(line)
            outcome = logic_cases.Outcome(**record)
        except (ValueError, TypeError) as problem:
            raise BenchError(f"result line {number} is garbled: {problem}") from None
        counts = (outcome.mismatches, outcome.cycles)
        if (not isinstance(outcome.name, str) or not isinstance(outcome.failures, list)
                or not isinstance(outcome.first_mismatches, list)
                or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in counts)
                or not isinstance(outcome.timed, bool)
                or not (outcome.lock_cycles is None or isinstance(outcome.lock_cycles, int))):
            raise BenchError(f"result line {number} has a field of the wrong kind")
        found.append(outcome)
    got = [outcome.name for outcome in found]
    if got != list(names):
        missing = [name for name in names if name not in got]
        raise BenchError(f"the results name {got[:3]}... but the run asked for {list(names)[:3]}...; "
                         f"missing {missing[:5]}")
    return found


def reset_unknowns(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset bench printed {len(found)} counts, not one")
    return int(found[0])


def slowest(outcomes):
    """The outcome with the latest first lock; a case that never locked is slower than any."""
    timed = [outcome for outcome in outcomes if outcome.timed]
    if not timed:
        return None
    return max(timed, key=lambda outcome: float("inf") if outcome.lock_cycles is None else outcome.lock_cycles)


def case_line(outcome):
    if outcome.failed == 0:
        text = f"{outcome.name}: pass, {outcome.summary}"
    else:
        shown = (outcome.failures + outcome.first_mismatches)[:3]
        text = (f"{outcome.name}: FAIL, {outcome.failed} failed checks ({outcome.mismatches} scoreboard), "
                f"{' / '.join(shown)}; {outcome.summary}")
    # A case line must never read as a figure
    return text.replace("=", ":")


def report(outcomes):
    lines = [case_line(outcome) for outcome in outcomes]
    worst = slowest(outcomes)
    if worst is not None:
        when = "no lock" if worst.lock_cycles is None else f"{worst.lock_cycles * PERIOD_US:.2f} us"
        lines.append(f"slowest start: {worst.name}, {when}")
    lines.append(f"failures = {sum(outcome.failed for outcome in outcomes)}")
    return lines


# runs

@contextlib.contextmanager
def quiet_runner():
    """cocotb's runner prints its commands on stdout, where only figures belong, and refuses a
    results file of our choosing under pytest."""
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        with contextlib.redirect_stdout(sys.stderr):
            yield
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved


def runner():
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "Python runners", UserWarning)
        from cocotb.runner import get_runner
    return get_runner("icarus")


def build(folder, sources):
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"no such source: {', '.join(missing)}")
    compiled = folder / "sim"
    try:
        runner().build(sources=[str(source) for source in sources], hdl_toplevel=TOP, build_dir=compiled,
                       timescale=TIMESCALE, log_file=compiled / "build.log", always=True)
    except SystemExit as problem:
        raise BenchError(f"the build failed ({problem}):\n{tail(compiled / 'build.log')}") from None
    return compiled


def run_chunk(compiled, folder, names):
    """The named cases one after another in one simulator run."""
    from cocotb.runner import get_results

    folder.mkdir(parents=True, exist_ok=True)
    results, xml = folder / "outcomes.jsonl", folder / "results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)
    environment = {"HAKEA_LOGIC": json.dumps({"cases": list(names), "results": str(results)}),
                   "NUMBA_DISABLE_JIT": "1"}
    try:
        runner().test(test_module=BENCH_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=compiled,
                      test_dir=folder,
                      results_xml=str(xml), extra_env=environment, timescale=TIMESCALE, log_file=folder / "sim.log",
                      seed=1)
    except SystemExit as problem:
        raise BenchError(f"the simulator failed ({problem}):\n{tail(folder / 'sim.log')}") from None
    if not xml.exists():
        raise BenchError(f"the simulator left no result:\n{tail(folder / 'sim.log')}")
    tests, failed = get_results(xml)
    if tests != 1 or failed:
        raise BenchError(f"the cocotb test did not finish ({failed} of {tests} failed):\n{tail(folder / 'sim.log')}")
    if not results.exists():
        raise BenchError(f"the simulator left no outcomes:\n{tail(folder / 'sim.log')}")
    return read_outcomes(results.read_text(), names)


def run_cases(folder, names, jobs, sources=SOURCES):
    """Outcomes of the named cases, split over `jobs` simulator runs at once."""
    tool("iverilog")
    tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    with quiet_runner():
        compiled = build(folder, sources)
        chunks = [names[index::jobs] for index in range(jobs) if names[index::jobs]]
        with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            done = list(pool.map(lambda item: run_chunk(compiled, folder / f"run{item[0]}", item[1]),
                                 enumerate(chunks)))
    by_name = {outcome.name: outcome for chunk in done for outcome in chunk}
    return [by_name[name] for name in names]


def run_reset(folder, sources=SOURCES):
    vvp = folder / "reset.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(RESET_BENCH), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the reset bench did not build:\n{done.stderr[-2000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset bench stopped with code {done.returncode}:\n"
                         f"{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return reset_unknowns(done.stdout)


def main():
    spice.background()
    spice.account()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="simulator runs at once")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--out", type=Path, help="working folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    names = [case.name for case in logic_cases.cases()]
    if arguments.case:
        unknown = sorted(set(arguments.case) - set(names))
        if unknown:
            parser.error(f"no such case: {', '.join(unknown)}")
        names = [name for name in names if name in arguments.case]

    status = 0
    began = time.perf_counter()
    try:
        outcomes = run_cases(folder, names, arguments.jobs)
    except BenchError as problem:
        print(f"logic cases: {problem}", file=sys.stderr)
        status = 1
    else:
        for line in report(outcomes):
            print(line, flush=True)
    try:
        unknowns = run_reset(folder)
    except BenchError as problem:
        print(f"reset test: {problem}", file=sys.stderr)
        status = 1
    else:
        print(f"reset_unknowns = {unknowns}", flush=True)
    print(f"logic bench: {len(names)} cases in {time.perf_counter() - began:.0f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
