#!/usr/bin/env python3
"""Builds a DUT in Icarus through cocotb's runner and closes it around hakea.plant, one REF cycle at a time."""

import argparse
import contextlib
import hashlib
import json
import os
import sys
import time
import warnings
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from typing import Optional, Protocol

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

with warnings.catch_warnings():
    warnings.filterwarnings("ignore", "Python runners", UserWarning)
    from cocotb.runner import get_results, get_runner

from hakea import fit as fitting  # noqa: E402
from hakea import model  # noqa: E402

BENCH = "plant_bench"
TIMESCALE = ("1ns", "1ps")
LOOP_CORE = [ROOT / "rtl" / name for name in ("tdc_decode.sv", "loop_filter.sv", "sigma_delta.sv", "loop_core.sv")]
FITS = ROOT / "tests" / "cases"


class HarnessError(RuntimeError):
    """A run that did not end with a readable result."""


class Adapter(Protocol):
    """What the bench needs of a DUT each REF cycle. A case names its adapter as "module:Class",
    importable from this folder, and the class is built from the case's settings."""

    reset_cycles: int  # REF rises in reset, the last of which is REF rise 0

    def setup(self, dut):
        """Static inputs driven and reset asserted, before the clock starts."""

    def release(self, dut):
        """Reset released, after REF rise 0."""

    def plant_inputs(self, dut):
        """(band, word, p) that the DUT holds after this REF rise."""

    def check(self, dut, sample):
        """Mismatches of the DUT's outputs after this rise against the reference, which then takes the sample."""

    def drive(self, dut, sample):
        """The plant's sample (q, lead, count_gray) onto the DUT's inputs, for the next rise."""


@dataclass(frozen=True)
class Case:
    name: str
    top: str
    sources: tuple
    adapter: str
    settings: dict
    fit: str
    ratio: int
    start_phase: float
    draw: str = "nominal"
    cycles: int = 400
    lock_cycles: int = 32
    lock_error: int = 2
    fault: Optional[str] = None
    residues: dict = field(default_factory=dict)
    clock: str = "clock"


@dataclass(frozen=True)
class Result:
    verdict: str
    locked: bool
    mismatches: int
    first_mismatches: list
    errors: list
    codes: list
    cycles: int
    seconds: float
    failed: int
    wall: float
    folder: Path

    @property
    def rate(self):
        """REF cycles a second inside the simulator."""
        return self.cycles / self.seconds


@contextlib.contextmanager
def outside_pytest():
    """cocotb's runner checks its own results and refuses a results file of our choosing under
    pytest, so the variable that tells it is hidden while it runs."""
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        yield
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved


def tail(path, characters=3000):
    path = Path(path)
    return path.read_text(errors="replace")[-characters:] if path.exists() else f"(no {path.name})"


def run(case, build_dir):
    """Builds case.top from case.sources in build_dir, once for each list of sources, and runs the case in build_dir/<name>."""
    build_dir = Path(build_dir).resolve()
    missing = [str(source) for source in case.sources if not Path(source).is_file()]
    if missing:
        raise HarnessError(f"{case.name}: no such source: {', '.join(missing)}")
    digest = hashlib.sha1("\n".join(map(str, case.sources)).encode()).hexdigest()[:8]
    compiled = build_dir / f"{case.top}-{digest}"
    folder = build_dir / case.name
    folder.mkdir(parents=True, exist_ok=True)
    result_path, xml_path = folder / "result.json", folder / "results.xml"
    for stale in (result_path, xml_path):
        stale.unlink(missing_ok=True)
    settings = asdict(case) | {"sources": [str(source) for source in case.sources], "result": str(result_path)}

    # The reference runs as plain Python in the simulator: the same source, without the seconds
    # numba would spend compiling it for a few hundred cycles.
    environment = {"HAKEA_CASE": json.dumps(settings), "NUMBA_DISABLE_JIT": "1"}

    runner = get_runner("icarus")
    began = time.perf_counter()
    with outside_pytest():
        try:
            runner.build(sources=[str(source) for source in case.sources], hdl_toplevel=case.top, build_dir=compiled,
                         timescale=TIMESCALE, log_file=compiled / "build.log")
        except SystemExit as problem:
            raise HarnessError(f"{case.name}: the build failed ({problem}):\n{tail(compiled / 'build.log')}") from None
        try:
            runner.test(test_module=BENCH, hdl_toplevel=case.top, build_dir=compiled, test_dir=folder,
                        results_xml=str(xml_path), extra_env=environment,
                        timescale=TIMESCALE, log_file=folder / "sim.log")
        except SystemExit as problem:
            raise HarnessError(f"{case.name}: the simulator failed ({problem}):\n{tail(folder / 'sim.log')}") from None
    wall = time.perf_counter() - began

    if not xml_path.exists() or not result_path.exists():
        raise HarnessError(f"{case.name}: the bench left no result:\n{tail(folder / 'sim.log')}")
    tests, failed = get_results(xml_path)
    if tests != 1:
        raise HarnessError(f"{case.name}: the bench ran {tests} tests, not 1")
    found = json.loads(result_path.read_text())
    if (found["verdict"] == "pass") != (failed == 0):
        raise HarnessError(f"{case.name}: verdict {found['verdict']!r} but {failed} failed tests:\n{tail(folder / 'sim.log')}")
    return Result(found["verdict"], found["locked"], found["mismatches"], found["first_mismatches"], found["errors"],
                  found["codes"], found["cycles"], found["seconds"], failed, wall, folder)


# loop_core alone

def loop_core_case(fit_path=FITS / "fit_tt.json", ratio=24, start_error=4, name="loop_core_tt", **changes):
    """loop_core closed at N in the band the search picks, from the lock word with the model's trimmed gains."""
    found = fitting.load(fit_path)
    target = ratio * model.F_REF
    band = model.band_search(fitting.mid_code_hz(found), target)
    ring = fitting.ring(found, band)
    converter = model.Converter(fitting.thresholds(found))
    trim = model.trim(ring, converter, ratio)
    if trim.wrong_way:
        raise HarnessError(f"{fit_path}: the trim finds a DAC that moves DIV the wrong way in band {band}")
    preset = int(round(model.lock_word(ring, target) * 65536))
    settings = {"band": band, "kp": trim.kp_code, "ki": trim.ki_code, "preset": preset, "gear": 0}
    case = Case(name, "loop_core", tuple(str(source) for source in LOOP_CORE), "dut_adapters:LoopCore", settings,
                str(fit_path), ratio, converter.offset_for(start_error))
    return replace(case, **changes)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cocotb", help="build and run folder")
    arguments = parser.parse_args()

    healthy = loop_core_case()
    failures = 0
    for case, expected in ((healthy, "pass"), (replace(healthy, name="loop_core_tt_reversed", fault="integral reversed"), "no lock")):
        result = run(case, arguments.build)
        failures += result.verdict != expected
        print(f"{case.name}: {result.verdict} (expected {expected}), {result.mismatches} mismatches, "
              f"{result.cycles} REF cycles at {result.rate:.0f} a second in the simulator, {result.wall:.1f} s in all")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
