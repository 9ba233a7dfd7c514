"""The loop bench's own readings: the ramp window and the transistor run's figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from hakea.loopdeck import PERIOD  # noqa: E402

VDD = 0.7


def test_in_range_takes_the_longest_stretch():
    assert loop.in_range([6, 5, 3, 0, -2, -6, -8, -8]) == (1, 5)
    assert loop.in_range([0, 1, 2, 8, 1, 2, 3, 4, -8]) == (4, 7)
    assert loop.in_range([0, 1, 2, 3, 8, 1, 2, -8]) == (1, 3)


def test_in_range_skips_the_landing_cycle_and_end_codes():
    assert loop.in_range([8, 7, 7]) == (1, 2)
    assert loop.in_range([0, -8, 8]) == (1, 0)


def synthetic(spur_cycles=0.002, step_error=-4, p_after=3, word_slope=-0.01, current=-2e-3, ratio=24):
    """A locked 6 GHz clock with sinusoidal phase modulation at f_ref and a loop that answers the step."""
    cycles = loop.TRANSISTOR_CYCLES
    start = 9.5e-9
    time = np.arange(0, start + (cycles + 1.5) * PERIOD, 1e-12)
    phase = 6e9 * time + spur_cycles * np.sin(2 * np.pi * 250e6 * time)
    aligned = [start + k * PERIOD + (30e-12 if k >= loop.TRANSISTOR_STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    error = np.zeros_like(time)
    p = np.zeros_like(time)
    for k, edge in enumerate(aligned):
        if k == loop.TRANSISTOR_STEP_CYCLE:
            error[time >= edge + 0.5 * PERIOD] = step_error
        elif k == loop.TRANSISTOR_STEP_CYCLE + 1:
            error[time >= edge + 0.5 * PERIOD] = 0
        if loop.TRANSISTOR_STEP_CYCLE < k < loop.TRANSISTOR_STEP_CYCLE + 5:
            p[time >= edge] = p_after
        elif k >= loop.TRANSISTOR_STEP_CYCLE + 5:
            p[time >= edge] = 0
    word = 600 + word_slope * np.maximum(time - aligned[loop.TRANSISTOR_STEP_CYCLE], 0) / PERIOD
    traces = {
        "out": (time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))),
        "div": (time, VDD / 2 * (1 + np.sin(2 * np.pi * (phase + 0.5) / ratio))),
        "ones": (time, 8 - error), "q0": (time, VDD + 0 * time), "q15": (time, 0 * time),
        "lead": (time, 0 * time), "word": (time, word), "signed_p": (time, p),
        "isupply": (time, current + 0 * time),
    }
    return traces, aligned


def test_transistor_figures_known_answers():
    traces, aligned = synthetic()
    _, found = loop.transistor_figures(traces, aligned, VDD)
    # 0.002 cycles of phase at f_ref: 20 log10(pi * 0.002) = -44.04 dBc
    assert found["spur_dbc"] == pytest.approx(-44.04, abs=0.1)
    assert found["spur_2f_dbc"] < -80
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-6, abs=0)
    assert found["count_errors"] == 0
    assert found["sign_errors"] == 0


def test_transistor_figures_catch_a_wrong_sign_and_count():
    traces, aligned = synthetic(p_after=-3, word_slope=0.01)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["sign_errors"] == 4
    traces, aligned = synthetic(step_error=4)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["sign_errors"] == 1


def test_transistor_figures_reject_a_source_current_of_the_wrong_sign():
    traces, aligned = synthetic(current=2e-3)
    with pytest.raises(ValueError):
        loop.transistor_figures(traces, aligned, VDD)


def test_transistor_figures_fail_on_a_short_run():
    traces, aligned = synthetic()
    with pytest.raises(Exception):
        loop.transistor_figures(traces, aligned[:10], VDD)


def test_transistor_figures_count_a_wrong_ratio():
    traces, aligned = synthetic(ratio=23)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["count_errors"] >= 24
