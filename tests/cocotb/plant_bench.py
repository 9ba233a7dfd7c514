"""Closed loop of a DUT around hakea.plant, one REF cycle at a time, with the adapter's scoreboard."""

import importlib
import json
import os
import sys
import time
from pathlib import Path

# cocotb 1.9 has pytest rewrite the asserts of every module imported after it starts, which
# takes seconds for numpy and numba, so the hook is removed before the plant and the reference
# are imported. This module's own asserts are already rewritten.
sys.meta_path[:] = [finder for finder in sys.meta_path if type(finder).__name__ != "AssertionRewritingHook"]

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge  # noqa: E402

from dut_adapters import decoded  # noqa: E402
from hakea import plant as plants  # noqa: E402

FAULTS = ("integral reversed",)
SHOWN = 10


class LockError(AssertionError):
    """The loop did not hold |e| within bounds over the closing cycles."""


def adapter_for(case):
    module, name = case["adapter"].split(":")
    return getattr(importlib.import_module(module), name)(case["settings"])


@cocotb.test()
async def closed_loop(dut):
    case = json.loads(os.environ["HAKEA_CASE"])
    fault = case.get("fault")
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown plant fault {fault!r}")
    plant = plants.Plant(case["fit"], case["ratio"], case["start_phase"], case["draw"])
    for band, residue in case.get("residues", {}).items():
        plant.set_residue(int(band), residue)
    adapter = adapter_for(case)

    adapter.setup(dut)
    clock = getattr(dut, case["clock"])
    cocotb.start_soon(Clock(clock, plants.PERIOD * 1e9, units="ns").start(start_high=False))
    for _ in range(adapter.reset_cycles):
        await RisingEdge(clock)

    # REF cycle k: codes read after rise k, sample k driven from the falling edge for rise k+1
    errors, codes, mismatches = [], [], []
    origin = None
    began = time.perf_counter()
    for k in range(case["cycles"]):
        await FallingEdge(clock)
        if k == 0:
            adapter.release(dut)
        band, word, p = adapter.plant_inputs(dut)
        codes.append((band, word, p))
        if fault == "integral reversed":
            # steps mirrored about the first code, so the ring starts where the logic expects
            origin = word if origin is None else origin
            word = min(max(2 * origin - word, 0), plants.CODES - 1)
        sample = plant.cycle(band, word, p)
        mismatches.extend(f"cycle {k}: {problem}" for problem in adapter.check(dut, sample))
        adapter.drive(dut, sample)
        errors.append(decoded(sample["q"], sample["lead"]))
    seconds = time.perf_counter() - began

    # verdict
    closing = errors[-case["lock_cycles"]:]
    locked = all(abs(error) <= case["lock_error"] for error in closing)
    if mismatches:
        verdict = "mismatch"
    elif not locked:
        verdict = "no lock"
    else:
        verdict = "pass"
    Path(case["result"]).write_text(json.dumps({
        "verdict": verdict, "locked": locked, "mismatches": len(mismatches), "first_mismatches": mismatches[:SHOWN],
        "errors": errors, "codes": codes, "cycles": case["cycles"], "seconds": seconds,
    }) + "\n")

    assert not mismatches, f"{len(mismatches)} mismatches, the first: " + "; ".join(mismatches[:SHOWN])
    if not locked:
        raise LockError(f"no lock: |e| exceeds {case['lock_error']} in the last {case['lock_cycles']} cycles "
                        f"(largest {max(abs(error) for error in closing)})")
