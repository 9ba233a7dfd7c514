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
VRING_MEAN = 1.6e13
VRING_SWING = 2e12


def true_isf(phase):
    return ISF_MEAN + ISF_SWING * np.cos(2 * np.pi * phase)


def vring_isf(phase):
    return VRING_MEAN + VRING_SWING * np.sin(2 * np.pi * phase)


def ring_waveforms(plan, frequency=FREQUENCY, lags=(2 / 3, 1 / 3), shape=true_isf, halt_after=None,
                   start_phase=0.3, step=0.25e-12, vring_shape=vring_isf):
    """Ideal sinusoidal nodes of a ring at `frequency` whose phase steps by shape(phase) * charge at
    each kick, the kick's phase measured from the rising zero crossing of n1 - n2."""
    time = np.arange(0, plan.stop + 5 * step, step)
    angle = 2 * np.pi * frequency * time + 2 * np.pi * start_phase
    steps = []
    for kick, charge, node in zip(plan.times, plan.charges, plan.nodes):
        base = 2 * np.pi * (frequency * kick + start_phase) + sum(step_ for _, step_ in steps)
        # n1 - n2 rises through zero at an angle of pi/6 when n2 lags n1 by 2/3 of a period
        phase = ((base - np.pi / 6) / (2 * np.pi)) % 1.0
        steps.append((kick, (shape if node == "n1" else vring_shape)(phase) * charge))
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
    assert re.search(r"^\.tran 2e-12 \S+ 0 2e-12$", text, re.M)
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



# Kicks into the ring's supply

@pytest.fixture(scope="module")
def with_vring():
    plan = isf.full_plan(FREQUENCY)
    columns, steps = ring_waveforms(plan)
    return plan, columns, steps, isf.analyse(columns, plan)


def test_full_plan_kicks_vring_after_n1():
    first, plan = isf.plan(FREQUENCY), isf.full_plan(FREQUENCY)
    assert plan.times[:len(first.times)] == first.times and plan.charges[:len(first.charges)] == first.charges
    vring = [k for k, node in enumerate(plan.nodes) if node == "vring"]
    assert vring == list(range(len(first.times), len(plan.times)))
    assert len(vring) == isf.VRING_PHASES + len(isf.VRING_DOUBLED)
    assert [plan.charges[k] for k in vring] == [isf.VRING_CHARGE] * isf.VRING_PHASES + [2 * isf.VRING_CHARGE] * 2
    gaps = np.diff([plan.times[k] for k in vring]) / PERIOD
    assert gaps.min() > isf.VRING_SKIP + 1
    assert all(plan.skips[k] == isf.VRING_SKIP for k in vring)
    assert plan.stop > plan.times[-1] + isf.VRING_SKIP * PERIOD


def test_deck_writes_every_node_before_the_first_kick_and_kicks_vring():
    plan = isf.full_plan(FREQUENCY)
    text = isf.deck("/corner/header.spice", "/corner/cells.spice", 2, 556, plan, output="run.txt", nodes="all.raw")
    assert ".save all" in text
    order = [text.index(line) for line in ("stop when time > ", "run\n", "write all.raw", "delete all", "resume",
                                           "wrdata run.txt")]
    assert order == sorted(order)
    stop = float(re.search(r"stop when time > (\S+)", text)[1])
    assert stop == pytest.approx(plan.times[0] - plan.width / 2) and stop < plan.times[0] - plan.width / 2 + 1e-15
    source = re.search(r"^Ikickvring 0 vring pwl\((.*)\)$", text, re.M)
    values = np.array(source[1].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(
        sum(charge for charge, node in zip(plan.charges, plan.nodes) if node == "vring"), rel=1e-4)


def test_vring_isf_is_recovered_beside_n1s(with_vring, synthetic):
    plan, _, _, result = with_vring
    assert np.allclose(result.vring_h, vring_isf(result.vring_phases), rtol=0, atol=0.02 * VRING_MEAN)
    assert isf.mean(result, "vring") == pytest.approx(VRING_MEAN, rel=0.02)
    assert isf.rms(result, "vring") == pytest.approx(math.hypot(VRING_MEAN, VRING_SWING / math.sqrt(2)), rel=0.02)
    assert result.vring_linearity == pytest.approx([2.0, 2.0], rel=0.02)
    assert result.vring_charge == isf.VRING_CHARGE
    assert np.allclose(result.h, synthetic[3].h, rtol=0, atol=0.01 * ISF_SWING)
    with pytest.raises(ValueError, match="no kicks into vring"):
        isf.at(synthetic[3], [0.5], "vring")
    with pytest.raises(ValueError, match="no sensitivity"):
        isf.at(result, [0.5], "n7")


def test_bias_points_read_every_node_of_the_record(synthetic):
    plan, columns, _, _ = synthetic
    time = columns[0][0]
    vectors = [("time", time), ("v(n1)", columns[0][1]), ("v(xbias.pg)", np.full_like(time, 0.28)),
               ("v(xbias.xf.mid)", 0.5 + 1e9 * time), ("v(xring.np1#dnode)", np.ones_like(time)),
               ("i(vdd)", np.ones_like(time))]
    result = isf.analyse(columns, plan, vectors)
    assert len(result.voltages) == len(result.samples) == 16
    for voltages, sample in zip(result.voltages, result.samples):
        assert set(voltages) == {"n1", "xbias.pg", "xbias.xf.mid"}
        assert voltages["n1"] == pytest.approx(sample.n1, abs=1e-9)
        assert voltages["xbias.pg"] == pytest.approx(0.28)
    moments = (np.array([voltages["xbias.xf.mid"] for voltages in result.voltages]) - 0.5) / 1e9
    assert np.diff(moments) == pytest.approx(np.full(15, 1 / result.frequency_hz / 16), rel=1e-6)
    # a whole period's average of n1 is its sinusoid's middle, of the ramp its midpoint
    assert result.average["n1"] == pytest.approx(0.35, abs=2e-3)
    assert result.average["xbias.xf.mid"] == pytest.approx(0.5 + 1e9 * (moments[0] + 8 / 16 / result.frequency_hz), rel=1e-6)
    with pytest.raises(ValueError, match="does not span"):
        isf.analyse(columns, plan, [(name, values[time < plan.times[0] - 3 * PERIOD]) for name, values in vectors])
