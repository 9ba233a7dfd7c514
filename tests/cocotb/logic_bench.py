"""The loop logic closed around the plant in the simulator, case after case, each scored against the Python top."""

import json
import os
import sys
from pathlib import Path

# As in plant_bench: the assertion rewriting hook that cocotb installs is removed before numpy and
# the references are imported.
sys.meta_path[:] = [finder for finder in sys.meta_path if type(finder).__name__ != "AssertionRewritingHook"]

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge, Timer  # noqa: E402

import logic_cases  # noqa: E402
from dut_adapters import DpllLogic  # noqa: E402
from hakea import plant as plants  # noqa: E402


async def run_case(dut, case):
    adapter = DpllLogic()
    run = logic_cases.Run(case)
    adapter.setup(dut)
    await RisingEdge(dut.clock)
    while True:
        await FallingEdge(dut.clock)
        found = adapter.read(dut)
        run.mismatch(adapter.compare(found))
        inputs = run.advance(found)
        if inputs is None:
            break
        adapter.step(inputs)
        adapter.apply(dut, inputs)
        if run.between:
            # read again once the new inputs are in, to catch a path around the registers
            await Timer(plants.PERIOD * 1e9 / 4, units="ns")
            run.between_edges(adapter.read(dut))
        await RisingEdge(dut.clock)
    return run.outcome()


@cocotb.test()
async def logic_cases_in_turn(dut):
    job = json.loads(os.environ["HAKEA_LOGIC"])
    results = Path(job["results"])
    cocotb.start_soon(Clock(dut.clock, plants.PERIOD * 1e9, units="ns").start(start_high=False))
    for name in job["cases"]:
        outcome = await run_case(dut, logic_cases.named(name))
        with results.open("a") as sink:
            sink.write(outcome.to_json() + "\n")
