"""A TDC probe run whose operating point fails from the nodesets goes once more with them held
as initial conditions."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hakea import spice

ROOT = Path(__file__).resolve().parent.parent
FAILED = "deck.sp: Error: The operating point could not be simulated successfully."


@pytest.fixture
def bench(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    decks = []

    def run(text, folder, name, **_):
        decks.append(text)
        if fail.pop(0):
            raise spice.SimulationError(fail_text[0])
        return "log"

    nodes = 2 + len(module.OUTPUTS) + 1
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "wrdata", lambda path: [(np.array([0.0, 1.0]), np.zeros(2))] * nodes)
    monkeypatch.setattr(spice, "parameter", lambda name: 0.7)
    fail, fail_text = [], [FAILED]
    return module, decks, fail, fail_text, tmp_path


def make(module, folder, guess):
    return module.Run("header.spice", "cells.spice", folder, "probe", [0.0, 5e-12], module.PROBE, guess=guess)


def test_a_failed_operating_point_runs_again_held(bench):
    module, decks, fail, _, folder = bench
    fail += [True, False]
    make(module, folder, {"ref": 0.0})
    assert len(decks) == 2
    assert ".nodeset v(ref)=" in decks[0] and ".ic" not in decks[0]
    assert ".ic v(ref)=" in decks[1] and ".nodeset" not in decks[1]


def test_a_held_node_missing_from_the_netlist_fails(bench, monkeypatch):
    module, decks, _, _, folder = bench

    def run(text, *_, **__):
        decks.append(text)
        if len(decks) == 1:
            raise spice.SimulationError(FAILED)
        return "Warning : IC on non-existent node - ref, ignored\n"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="no node"):
        make(module, folder, {"ref": 0.0})


def test_a_run_that_goes_through_runs_once(bench):
    module, decks, fail, _, folder = bench
    fail += [False]
    make(module, folder, {"ref": 0.0})
    assert len(decks) == 1


@pytest.mark.parametrize("guess, text", [(None, FAILED), ({"ref": 0.0}, "deck.sp: stopped after 20 minutes of CPU time")])
def test_other_failures_and_runs_without_a_guess_still_fail(bench, guess, text):
    module, decks, fail, fail_text, folder = bench
    fail += [True, False]
    fail_text[0] = text
    with pytest.raises(spice.SimulationError):
        make(module, folder, guess)
    assert len(decks) == 1


def test_a_second_failure_fails(bench):
    module, decks, fail, _, folder = bench
    fail += [True, True]
    with pytest.raises(spice.SimulationError, match="operating point"):
        make(module, folder, {"ref": 0.0})
    assert len(decks) == 2
