"""Each transient deck keeps exactly the vectors that its control block reads."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hakea import dco, loopdeck, spice  # noqa: E402

VECTOR = re.compile(r"\b[vi]\([^()]*\)", re.I)
READERS = {"wrdata", "print", "meas", "let"}
QUIET = {"run", "op", "echo", "rusage"}


def logical_lines(deck):
    lines = []
    for raw in deck.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def vectors(text):
    found = [name.lower().replace(" ", "") for name in VECTOR.findall(text)]
    if VECTOR.sub("", text).count("(") or "," in "".join(found):
        raise ValueError(f"cannot read the vectors of {text!r}")
    return found


def saves(deck):
    """(vectors of the .save lines, vectors that the control block reads, whether it reads all)."""
    saved, used, everything, inside = [], [], False, False
    for line in logical_lines(deck):
        words = line.split()
        command = words[0].lower()
        if command == ".save":
            saved += vectors(" ".join(words[1:]))
        elif command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif inside:
            if command == "wrdata":
                if len(words) < 3:
                    raise ValueError(f"wrdata writes nothing: {line!r}")
                used += vectors(" ".join(words[2:]))
            elif command in READERS:
                everything |= words[1:] == ["all"]
                used += vectors(" ".join(words[1:]))
            elif command not in QUIET:
                raise ValueError(f"control line of unknown effect: {line!r}")
    return saved, used, everything


def check(deck):
    saved, used, everything = saves(deck)
    if everything:
        assert not saved, "a deck that prints all keeps every vector, so it has no .save"
        return
    assert used, "the control block reads no vector"
    assert len(set(saved)) == len(saved), f"vectors saved twice: {saved}"
    unread, unsaved = sorted(set(saved) - set(used)), sorted(set(used) - set(saved))
    assert not unread and not unsaved, f"saved but unread {unread}, read but unsaved {unsaved}"


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    return tmp_path


class Kept(Exception):
    pass


@pytest.fixture
def kept(monkeypatch):
    """Decks handed to spice.run, which stops the caller at its first run."""
    decks = []

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        raise Kept

    monkeypatch.setattr(spice, "run", run)
    return decks


def captured(kept, call):
    with pytest.raises(Kept):
        call()
    return kept[-1]


def tdc_bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


REST = {"nodes": {"xdpll.xdco.n1": 0.31, "xdpll.xdco.pbias": 0.28, "vdd": 0.69, "supply_l": 0.695, "ref": 0.0},
        "current": -2.1e-3}
DIVISION = dict(edge=9e-9, period=4e-9, refbuf=20e-12, hz=6e9)


# The check itself

KNOWN = """* known
Vdd vdd 0 0.7
R1 vdd x1.a 1k
.tran 1p 1n
.save v(x1.a) i(Vdd)
.control
run
wrdata out.txt v(x1.a) i(vdd)
echo done = 1
.endc
.end
"""


def test_check_passes_a_deck_that_saves_what_it_writes():
    assert saves(KNOWN) == (["v(x1.a)", "i(vdd)"], ["v(x1.a)", "i(vdd)"], False)
    check(KNOWN)


@pytest.mark.parametrize("deck", [
    KNOWN.replace("wrdata out.txt v(x1.a)", "wrdata out.txt v(x1.a) v(vdd)"),
    KNOWN.replace(".save v(x1.a) i(Vdd)", ".save v(x1.a)"),
    KNOWN.replace(".save v(x1.a) i(Vdd)", ".save v(x1.a) i(Vdd) v(vdd)"),
    KNOWN.replace(".save v(x1.a) i(Vdd)\n", ""),
    KNOWN.replace(".save v(x1.a) i(Vdd)", ".save v(x1.a) i(Vdd) v(x1.a)"),
    KNOWN.replace("echo done = 1", "meas tran top max v(vdd)"),
    KNOWN.replace("run\n", "op\nprint all\n"),
])
def test_check_fails_on_an_unsaved_unread_or_twice_saved_vector(deck):
    with pytest.raises(AssertionError):
        check(deck)


@pytest.mark.parametrize("deck", [KNOWN.replace("echo done = 1", "write all.raw"),
                                  KNOWN.replace("wrdata out.txt v(x1.a) i(vdd)", "wrdata out.txt"),
                                  KNOWN.replace("i(vdd)\n", "v(x1.a,vdd)\n"),
                                  KNOWN.replace("v(x1.a) i(vdd)\n", "v(x1.a) 2*(v(vdd)\n")])
def test_check_refuses_a_control_block_it_cannot_read(deck):
    with pytest.raises(ValueError):
        check(deck)


def test_a_deck_that_prints_every_node_has_no_save():
    check(KNOWN.replace(".save v(x1.a) i(Vdd)\n", "").replace("run\nwrdata out.txt v(x1.a) i(vdd)", "op\nprint all"))


# Oscillator decks

@pytest.mark.parametrize("variant", range(len(dco.op_starts(0.7))))
def test_sweep_deck_saves_its_probes(corner, variant):
    deck, _ = dco.sweep_deck(dco.osc_plan(), variant=variant)
    check(deck)
    assert saves(deck)[1] == [probe.lower() for probe in dco.PROBES]


def test_sweep_from_the_rest_state_saves_its_probes(corner):
    windows = [dco.Window(4, 500, pcode, 0, 6e-9, 4e-9) for pcode in (0, -32, 32)]
    deck, _ = dco.sweep_deck(windows, 2e-12, network=True, rest=REST)
    assert " uic" in deck and ".ic v(" in deck
    check(deck)


def test_step_deck_saves_the_ring_the_bias_and_the_supply(corner):
    deck, _ = dco.step_deck(dco.step_plan(3, 500))
    check(deck)
    assert saves(deck)[1] == [probe.lower() for probe in dco.STEP_PROBES]


def test_a_started_run_keeps_its_save_under_its_own_name(corner, kept):
    windows = [dco.Window(0, 512, 0, 0, 2.7e-9, 0.7e-9)]
    deck = captured(kept, lambda: dco.simulate(windows, corner, "setting3", network=True))
    assert "wrdata setting3.txt" in deck
    check(deck)


# TDC decks

def test_tdc_deck_saves_its_outputs_with_or_without_nodesets(corner):
    bench = tdc_bench()
    ref, div, _, _, stop = bench.stimulus([1e-12, -2e-12], **bench.PROBE)
    nodes = ["ref", "div"] + bench.OUTPUTS + ["lead"]
    for guess in (None, {"xtdc.s0_tail": 0.2, "ref": 0.0}):
        deck = bench.deck("header.spice", "cells.spice", corner, "probe", ref, div, stop, bench.STEP, nodes, guess)
        check(deck)
        assert saves(deck)[1] == [f"v({node})" for node in nodes]


def test_lead_case_saves_its_outputs(corner, kept):
    bench = tdc_bench()
    check(captured(kept, lambda: bench.lead_case("header.spice", "cells.spice", corner)))


# Whole-loop decks

def test_open_loop_deck_saves_its_probes_and_the_supply_current(corner):
    deck = loopdeck.deck("open loop", vdd=0.7, band=4, ref_edges=[1e-9, 5e-9], stop=8e-9, initial=REST,
                         integral=[(0, 500), (4e-9, 516)], proportional=[(0, 0)], data="prerun.txt")
    check(deck)
    assert saves(deck)[1] == [f"v({name})" for name in loopdeck.PROBES] + ["i(vsupply)"]


def test_bench_runs_of_the_whole_loop_save_what_they_read(corner, kept):
    logic = corner / "loop.vvp"
    for call in (lambda: loop.prerun(corner, 4, 500, 0.7, REST),
                 lambda: loop.prerun(corner, 4, 500, 0.7, REST, carry=511),
                 lambda: loop.ramp(corner, "ramp_integral_up", 4, 500, DIVISION, 0.7, REST, "integral", 3, 1e-12),
                 lambda: loop.ramp(corner, "ramp_proportional_up", 4, 500, DIVISION, 0.7, REST, "proportional", 9, 0.0),
                 lambda: loop.transistor_loop(corner, 4, DIVISION, 0.7, REST, logic)):
        check(captured(kept, call))


def test_settling_deck_saves_its_own_probes(corner):
    fitted = {"f0": 6e9, "integral_gain": 1e-4, "proportional_gain": 2e-5}
    deck, probes = loopdeck.settling_deck("settling", vdd=0.7, ref_edges=[1e-9, 5e-9], stop=8e-9, fitted=fitted,
                                          word=500, logic=corner / "loop.vvp", reset_release=3e-9)
    check(deck)
    assert saves(deck)[1] == [f"v({name})" for name in probes] + ["i(vsupply)"]


@pytest.mark.parametrize("level", [None, 0.35])
def test_rest_state_deck_keeps_every_node(corner, kept, level):
    deck = captured(kept, lambda: loopdeck.operating_point(corner, 4, 500, 0.7, level=level))
    assert ".save" not in deck.lower() and ".tran" not in deck
    assert saves(deck)[2]
