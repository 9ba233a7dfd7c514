"""Every output of dpll_logic comes straight from a flip-flop in the synthesised netlist.

A multiplexer or gate between a register and a DAC switch can glitch when its inputs change
together, and a glitch on a band bit switches up to 320 fF onto a ring node for its width: a
phase kick that no zero-delay simulation shows (design review of the lock, the model and the
logic, M1). Each port bit is walked back through wires and buffers to the cell that drives it,
which must be a flip-flop's Q.
"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hakea.logic import SOURCES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mux_after_flop.sv"

# the outputs to the analog side, the lock flag, and the two register-port outputs
ANALOG = ("band", "p", "i_u", "i_b", "m", "s", "bias_en")
OUTPUTS = ANALOG + ("locked", "cal_fail", "reg_read_data")

# flip-flops without asynchronous set or reset, fine-grained and coarse, and the cells that only pass a bit on
FLOP = re.compile(r"^\$(_(DFF|DFFE|SDFF|SDFFE|SDFFCE)_[NP01]+_|dff|dffe|sdff|sdffe|sdffce)$")
PASS = {"$_BUF_": ("A", "Y"), "$buf": ("A", "Y"), "$pos": ("A", "Y")}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def netlist(sources, top, folder):
    """The flattened netlist of top after yosys's synth, as write_json gives it."""
    output = Path(folder) / f"{top}.json"
    script = (f"read_slang {' '.join(map(str, sources))}; synth -top {top}; flatten; opt_clean; "
              f"check -assert; write_json {output}")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    return json.loads(output.read_text())["modules"][top]


def port_drivers(module, port):
    """The driving cell's type and port for each bit of an output port, through buffers, LSB first."""
    drivers = {}
    for name, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers.setdefault(bit, []).append((name, cell["type"], pin))
    found = []
    for bit in module["ports"][port]["bits"]:
        seen = set()
        while True:
            if isinstance(bit, str):
                found.append(("constant " + bit, None))
                break
            cells = drivers.get(bit, [])
            if len(cells) != 1:
                found.append((f"{len(cells)} drivers", None))
                break
            name, kind, pin = cells[0]
            if kind in PASS and name not in seen:
                seen.add(name)
                bit = module["cells"][name]["connections"][PASS[kind][0]][0]
                continue
            found.append((kind, pin))
            break
    return found


def not_from_flops(module, port):
    """The bits of port whose driver is not a flip-flop's Q, with what drives them."""
    return {index: driver for index, driver in enumerate(port_drivers(module, port))
            if not (driver[1] == "Q" and FLOP.match(driver[0]))}


@pytest.fixture(scope="module")
def dpll_logic(tmp_path_factory):
    return netlist([ROOT / name for name in SOURCES], "dpll_logic", tmp_path_factory.mktemp("outputs"))


def test_every_output_is_listed(dpll_logic):
    listed = {name for name, port in dpll_logic["ports"].items() if port["direction"] == "output"}
    assert listed == set(OUTPUTS)


@pytest.mark.parametrize("port", OUTPUTS)
def test_output_comes_straight_from_a_flop(dpll_logic, port):
    bits = dpll_logic["ports"][port]["bits"]
    assert bits
    assert not_from_flops(dpll_logic, port) == {}


# the check itself

def test_check_fails_on_a_mux_after_flops(tmp_path):
    module = netlist([CASES], "mux_after_flop", tmp_path)
    wrong = not_from_flops(module, "y")
    assert sorted(wrong) == [0, 1, 2, 3]
    assert all(FLOP.match(kind) is None for kind, _ in wrong.values())


def test_check_passes_a_registered_choice(tmp_path):
    module = netlist([CASES], "flop_after_mux", tmp_path)
    assert not_from_flops(module, "y") == {}
    assert all(FLOP.match(kind) for kind, _ in port_drivers(module, "y"))
