import dataclasses
import math
import re

import numpy as np
import pytest

from hakea import isf, spice

FREQUENCY = 6e9
PERIOD = 1 / FREQUENCY
ISF_MEAN = 4e12
ISF_SWING = 1.5e13


def true_isf(phase):
    return ISF_MEAN + ISF_SWING * np.cos(2 * np.pi * phase)


def ring_waveforms(plan, frequency=FREQUENCY, lags=(2 / 3, 1 / 3), shape=true_isf, halt_after=None,
                   start_phase=0.3, step=0.25e-12):
    """Ideal sinusoidal nodes of a ring at `frequency` whose phase steps by shape(phase) * charge at
    each kick, the kick's phase measured from the rising zero crossing of n1 - n2."""
    time = np.arange(0, plan.stop + 5 * step, step)
    angle = 2 * np.pi * frequency * time + 2 * np.pi * start_phase
    steps = []
    for kick, charge in zip(plan.times, plan.charges):
        base = 2 * np.pi * (frequency * kick + start_phase) + sum(step_ for _, step_ in steps)
        # n1 - n2 rises through zero at an angle of pi/6 when n2 lags n1 by 2/3 of a period
        phase = ((base - np.pi / 6) / (2 * np.pi)) % 1.0
        steps.append((kick, shape(phase) * charge))
    for kick, jump in steps:
        angle = angle + np.where(time >= kick, jump, 0.0)
    if halt_after is not None:
        angle = np.where(time > halt_after, np.interp(halt_after, time, angle), angle)
    nodes = [0.35 + 0.3 * np.sin(angle - 2 * np.pi * lag) for lag in (0.0, *lags)]
    vring = 0.38 + 0.01 * np.sin(3 * angle)
    return [(time, node) for node in (*nodes, vring)], steps


def expected_phases(plan, steps, start_phase=0.3):
    phases = []
    for k, kick in enumerate(plan.times):
        base = 2 * np.pi * (FREQUENCY * kick + start_phase) + sum(jump for _, jump in steps[:k])
        phases.append(((base - np.pi / 6) / (2 * np.pi)) % 1.0)
    return np.array(phases)


@pytest.fixture(scope="module")
def synthetic():
    plan = isf.plan(FREQUENCY)
    columns, steps = ring_waveforms(plan)
    return plan, columns, steps, isf.analyse(columns, plan)


# Plan and deck

def test_plan_places_twenty_phases_then_four_doubled_kicks():
    plan = isf.plan(FREQUENCY)
    assert len(plan.times) == 24
    assert plan.charge == pytest.approx(1e-15)
    assert plan.charges[:20] == (plan.charge,) * 20 and plan.charges[20:] == (2 * plan.charge,) * 4
    gaps = np.diff(plan.times) / PERIOD
    assert np.all(gaps >= 3 - 1e-9)
    offsets = (np.array(plan.times) - plan.times[0]) / PERIOD
    singles = np.sort(offsets[:20] % 1)
    assert np.allclose(singles, np.arange(20) / 20, atol=1e-9)
    assert np.allclose(offsets[20:] % 1, offsets[[0, 5, 10, 15]] % 1, atol=1e-9)
    assert plan.times[0] == pytest.approx(isf.SETTLE)
    assert 14e-9 < plan.stop - plan.settle + 3e-9 < 16e-9


def test_plan_charge_follows_the_period():
    assert isf.plan(3e9).charge == pytest.approx(2e-15)
    assert isf.plan(3e9, charge=0.5e-15).charge == 0.5e-15
    with pytest.raises(ValueError):
        isf.plan(0)
    with pytest.raises(ValueError):
        isf.plan(6e9, charge=-1e-15)
    assert isf.plan(6e9, settle=5e-9).times[0] == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        isf.plan(3e9, settle=1e-9)


def test_deck_kicks_n1_with_the_planned_charges():
    plan = isf.plan(FREQUENCY)
    text = isf.deck("/corner/header.spice", "/corner/cells.spice", 2, 556, plan, output="run.txt")
    assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
    assert ".option method=trap rshunt=1e9" in text and "Vdd vdd 0 {vdd}" in text
    assert "Xring vring 0 n1 n2 n3 ring" in text
    assert re.search(r"^\.tran 1e-12 \S+ 0 1e-12$", text, re.M)
    assert "wrdata run.txt v(n1) v(n2) v(n3) v(vring)" in text
    assert text.index("run\n") < text.index("echo isf_done = 1")
    source = re.search(r"^Ikick 0 n1 pwl\((.*)\)$", text, re.M)
    values = np.array(source[1].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(sum(plan.charges), rel=1e-4)
    peaks = values[2::3]
    assert np.allclose(peaks[:, 0], plan.times, rtol=0, atol=1e-16)
    assert np.allclose(peaks[:, 1] * plan.width / 2, plan.charges, rtol=1e-5)


# Analysis against a known answer

def test_synthetic_isf_is_recovered_with_its_sign(synthetic):
    plan, _, steps, result = synthetic
    phases = expected_phases(plan, steps)[:20]
    order = np.argsort(phases)
    assert np.allclose(result.phases, phases[order], rtol=0, atol=1e-4)
    expected = true_isf(result.phases)
    assert np.allclose(result.h, expected, rtol=0, atol=0.02 * np.max(np.abs(expected)))
    for signal in result.h_by_signal:
        assert np.allclose(signal, expected, rtol=0, atol=0.02 * np.max(np.abs(expected)))
    assert result.node_spread < 0.01


def test_positive_h_means_earlier_edges(synthetic):
    plan, _, _, result = synthetic
    largest = np.argmax(result.h)
    assert result.h[largest] > 0
    # an advance in seconds of the same size as the phase step, not twice or half of it
    assert result.advance[largest] == pytest.approx(result.h[largest] * plan.charge * PERIOD / (2 * np.pi), rel=0.02)
    assert 0.3e-12 < result.advance[largest] < 0.6e-12
    smallest = np.argmin(result.h)
    assert result.h[smallest] < 0 and result.advance[smallest] < -0.2e-12


def test_frequency_samples_and_lags(synthetic):
    _, columns, _, result = synthetic
    assert result.frequency_hz == pytest.approx(FREQUENCY, rel=1e-5)
    assert result.node_lags == pytest.approx((2 / 3, 1 / 3), abs=1e-3)
    assert len(result.samples) == 16
    assert [point.phase for point in result.samples] == pytest.approx(np.arange(16) / 16)
    first = result.samples[0]
    assert first.n1 == pytest.approx(first.n2, abs=1e-3) and first.n3 < first.n1
    quarter = result.samples[4]
    assert quarter.n1 - quarter.n2 > 0.4


def test_lags_follow_the_nodes_order():
    plan = isf.plan(FREQUENCY)
    columns, _ = ring_waveforms(plan, lags=(1 / 3, 2 / 3))
    columns = [columns[0], columns[2], columns[1], columns[3]]
    result = isf.analyse(columns, plan)
    assert result.node_lags == pytest.approx((2 / 3, 1 / 3), abs=1e-3)
    columns, _ = ring_waveforms(plan, lags=(0.6, 0.3))
    result = isf.analyse(columns, plan)
    assert result.node_lags == pytest.approx((0.6, 0.3), abs=1e-3)


def test_linearity_reads_two_when_the_shift_doubles(synthetic):
    _, _, _, result = synthetic
    assert len(result.linearity) == 4
    assert result.linearity == pytest.approx([2, 2, 2, 2], abs=1e-3)


def test_linearity_sees_a_compressed_shift():
    plan = isf.plan(FREQUENCY)
    squeezed = plan.charges[:20] + tuple(0.75 * charge for charge in plan.charges[20:])
    columns, _ = ring_waveforms(dataclasses.replace(plan, charges=squeezed))
    result = isf.analyse(columns, plan)
    assert result.linearity == pytest.approx([1.5] * 4, abs=1e-3)


def test_a_ring_off_its_expected_frequency():
    plan = isf.plan(FREQUENCY * 1.002)
    columns, steps = ring_waveforms(plan)
    result = isf.analyse(columns, plan)
    assert result.frequency_hz == pytest.approx(FREQUENCY, rel=1e-5)
    assert np.allclose(result.h, true_isf(result.phases), rtol=0, atol=0.02 * (ISF_MEAN + ISF_SWING))


def test_mean_and_rms_of_a_known_isf(synthetic):
    _, _, _, result = synthetic
    known = dataclasses.replace(result, h=true_isf(result.phases))
    assert isf.mean(known) == pytest.approx(ISF_MEAN, rel=0.01)
    assert isf.rms(known) == pytest.approx(math.sqrt(ISF_MEAN ** 2 + ISF_SWING ** 2 / 2), rel=0.01)
    assert isf.at(known, result.phases[3] + 1) == pytest.approx(known.h[3])
    between = (result.phases[0] + result.phases[1]) / 2
    assert isf.at(known, between) == pytest.approx((known.h[0] + known.h[1]) / 2)


# Inputs that must fail

def test_no_waveforms_fail():
    with pytest.raises(ValueError):
        isf.analyse([], isf.plan(FREQUENCY))


def test_waveforms_that_stop_before_the_last_kick_fail(synthetic):
    plan, columns, _, _ = synthetic
    end = plan.times[-1] - PERIOD
    cut = [(time[time < end], value[time < end]) for time, value in columns]
    with pytest.raises(ValueError, match="end"):
        isf.analyse(cut, plan)


def test_a_ring_that_stops_after_a_kick_fails():
    plan = isf.plan(FREQUENCY)
    columns, _ = ring_waveforms(plan, halt_after=plan.times[10] + 0.5 * PERIOD)
    with pytest.raises(ValueError):
        isf.analyse(columns, plan)


def test_a_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=30: "isf_done = 1\n")
    with pytest.raises(spice.SimulationError):
        isf.run("h.spice", "n.spice", tmp_path, "isf", 2, 556, FREQUENCY)


def test_a_run_without_its_end_mark_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=30: "Note: run\n")
    with pytest.raises(spice.SimulationError):
        isf.run("h.spice", "n.spice", tmp_path, "isf", 2, 556, FREQUENCY)

