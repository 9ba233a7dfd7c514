"""The TDC step's cost in jitter and range, as doc/tdc_step_cost.py works it out."""

import dataclasses
import importlib.util
import json
import math
from pathlib import Path

import pytest

from hakea import coldstart, fit, jitter, model, phasenoise
from hakea.logic import sequencer

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "tdc_step_cost.py"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def cost():
    spec = importlib.util.spec_from_file_location("tdc_step_cost", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def uniform():
    found = fit.load(CASES / "fit_tt.json")
    return dataclasses.replace(found, delta_s=10e-12, thresholds_s=model.Converter.uniform(10e-12, 3e-12).thresholds)


# Scaled thresholds

def test_scaled_step_and_centre(cost, uniform):
    moved = cost.scaled(uniform, 9e-12)
    converter = model.Converter(moved.thresholds_s)
    assert converter.step == pytest.approx(9e-12, rel=1e-9)
    assert converter.centre == pytest.approx(3e-12, abs=1e-18)
    assert moved.delta_s == 9e-12
    assert moved.thresholds_s[-1] > moved.thresholds_s[0]


def test_scaled_refuses_a_bad_step(cost, uniform):
    for step in (0.0, -9e-12, math.nan, "9e-12"):
        with pytest.raises(cost.CostError):
            cost.scaled(uniform, step)
    with pytest.raises(cost.CostError):
        cost.scaled(uniform, 200e-12)


def test_cases(cost):
    steps = {"tt": 7e-12, "ss_hot": 10e-12, "ff_cold": 5e-12}
    found = cost.cases(steps)
    assert found["as measured"] == steps
    assert found["same line, faster"]["ss_hot"] == pytest.approx(9e-12)
    assert found["same line, faster"]["tt"] == pytest.approx(6.3e-12)
    assert found["same line, faster"]["ff_cold"] == pytest.approx(4.5e-12)
    narrower = found["spread 1.8"]
    assert narrower["ff_cold"] == pytest.approx(5e-12)
    assert narrower["ss_hot"] == pytest.approx(9e-12)
    assert narrower["tt"] == pytest.approx(5e-12 * 1.8 ** (math.log(1.4) / math.log(2)))


# Lock window and cold-start range

def test_lock_window(cost):
    found = cost.lock_window([0, 3, -3, 1, 8], [0.0, 3e-12, -4e-12, 1e-12, 0.0], 5e-12)
    assert found["outside_window"] == pytest.approx(0.6)
    assert found["at_end"] == 1
    assert found["largest_code"] == 8
    assert found["phase_rms"] == pytest.approx(math.sqrt(26 / 5) * 1e-12)
    assert found["phase_peak"] == pytest.approx(4e-12)
    assert found["window"] == pytest.approx(10e-12)


def test_lock_window_worst_in_either_order(cost):
    for errors, phases in (([-7, 3], [-9e-12, 2e-12]), ([3, -7], [2e-12, -9e-12])):
        found = cost.lock_window(errors, phases, 5e-12)
        assert found["largest_code"] == 7
        assert found["phase_peak"] == pytest.approx(9e-12)


def test_lock_window_refuses_garbled_runs(cost):
    for errors, phases in (([], []), ([0, 1], [0.0]), ([0, 1], [0.0, math.nan])):
        with pytest.raises(cost.CostError):
            cost.lock_window(errors, phases, 5e-12)


def samples(rows):
    return [coldstart.Sample(cycle, state, tau, edge, ones) for cycle, (state, tau, edge, ones) in enumerate(rows)]


def test_slips(cost):
    trace = samples([(3, 0.0, 0, 8), (3, 0.0, 1, 8), (3, 0.0, 3, 8), (3, 0.0, 4, 8), (3, 0.0, 4, 8)])
    assert cost.slips(trace) == 2


def test_start_range(cost):
    acquire, track = sequencer.ACQUIRE, sequencer.TRACK
    rows = [(acquire, 1.5e-9, 0, 16), (acquire, 20e-12, 2, 6), (acquire, -90e-12, 3, 0), (track, 4e-12, 3, 8),
            (track, -6e-12, 4, 9)]
    found = cost.start_range(samples(rows), 1e-12, {acquire})
    assert found == {"peak": pytest.approx(1.499e-9), "at_end": 2, "slips": 1, "samples": 3}
    assert cost.start_range(samples(rows), 1e-12, {track}) == {"peak": pytest.approx(7e-12), "at_end": 0, "slips": 0,
                                                                "samples": 2}
    swapped = [(track, -6e-12, 0, 9), (track, 4e-12, 1, 8)]
    assert cost.start_range(samples(swapped), 1e-12, {track})["peak"] == pytest.approx(7e-12)
    assert cost.start_range(samples(swapped), -1e-12, {track})["peak"] == pytest.approx(5e-12)


def test_start_range_needs_the_state(cost):
    with pytest.raises(cost.CostError):
        cost.start_range(samples([(sequencer.ACQUIRE, 0.0, 0, 8)]), 0.0, {sequencer.TRACK})
    with pytest.raises(cost.CostError):
        cost.start_range([], 0.0, {sequencer.ACQUIRE})


def test_trace_leaves_the_start_as_it_was():
    found = fit.load(CASES / "fit_tt.json")
    trace = []
    traced = coldstart.cold_start(found, 18, 0.03, 5, trace=trace)
    assert traced == coldstart.cold_start(found, 18, 0.03, 5)
    assert [sample.cycle for sample in trace] == list(range(traced.cycles))
    assert trace[-1].state == sequencer.TRACK


# Noise cases

def test_noise_case_reads(cost):
    found = cost.read_noise_case(CASES / "noise_ss_hot.json", "ss_hot")
    assert sorted(found) == sorted(jitter.RATIOS)
    assert found[24].noise.ring_flicker > 0
    assert 0.5e-12 < found[24].limit_cycles < 5e-12


def test_noise_case_refuses_bad_files(cost, tmp_path):
    record = json.loads((CASES / "noise_tt.json").read_text())
    with pytest.raises(cost.CostError):
        cost.read_noise_case(tmp_path / "none.json", "tt")
    with pytest.raises(cost.CostError):
        cost.read_noise_case(CASES / "noise_tt.json", "ss_hot")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(record)[:-40])
    with pytest.raises(cost.CostError):
        cost.read_noise_case(garbled, "tt")
    for change in ("drop", "negative", "missing key"):
        broken = json.loads(json.dumps(record))
        if change == "drop":
            broken["points"].pop()
        elif change == "negative":
            broken["points"][0]["limit_cycles_s"] = -1e-12
        else:
            del broken["points"][1]["model_noise"]
        path = tmp_path / "broken.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(cost.CostError):
            cost.read_noise_case(path, "tt")


# Jitter

def test_quantization_follows_the_step(cost):
    point = jitter.LockPoint(24, 1, 600, 120, 500)
    silent = cost.PointNoise(24, model.Noise(), 1e-18, 1e-18, 1.0, 1.0)
    first = cost.linear_estimate(point, silent, 0.072, 0.072 / 64, 5e-12, 0.0)
    second = cost.linear_estimate(point, silent, 0.072, 0.072 / 64, 10e-12, 0.0)
    assert second.jitter["quantization"] == pytest.approx(2 * first.jitter["quantization"], rel=1e-9)
    expected = phasenoise.integrate(jitter.FREQUENCIES, phasenoise.loop_spectra(
        {"q": phasenoise.quantization(5e-12)}, 0.072, 0.072 / 64, point.frequency_hz, jitter.FREQUENCIES)["q"],
        jitter.LOW, jitter.HIGH)
    assert first.jitter["quantization"] == pytest.approx(expected, rel=1e-9)


def test_ring_rebuilt_from_period_jitter(cost):
    point = jitter.LockPoint(18, 3, 700, 150, 500)
    noise = cost.PointNoise(18, model.Noise(ring_period_jitter=80e-15, ring_flicker=4e7), 1e-18, 1e-18, 1.0, 1.0)
    estimate = cost.linear_estimate(point, noise, 0.072, 0.072 / 64, 7e-12, 0.0)
    rebuilt = estimate.model_noise()
    assert rebuilt.ring_period_jitter == pytest.approx(80e-15, rel=1e-9)
    assert rebuilt.ring_flicker == pytest.approx(4e7)


def test_check_bench_catches_a_stray_figure(cost):
    bench = {12: cost.PointNoise(12, model.Noise(), 1e-13, 1.5e-12, 3e-12, 2.5e-12)}
    figures = [{"ratio": 12, "limit_cycles": 1.5e-12, "linear": 3e-12, "edges": 2.5e-12}]
    cost.check_bench("tt", figures, bench)
    for name, factor in (("linear", 2.0), ("edges", 0.5), ("limit_cycles", 1.02)):
        stray = [dict(figures[0], **{name: figures[0][name] * factor})]
        with pytest.raises(cost.CostError):
            cost.check_bench("tt", stray, bench)


def test_measured_step_reproduces_the_bench(cost):
    found = fit.load(CASES / "fit_ss_hot.json")
    noises = cost.read_noise_case(CASES / "noise_ss_hot.json", "ss_hot")
    point = jitter.lock_points(found, (24,))[0]
    figures = cost.point_jitter(found, point, noises[24], found.delta_s)
    cost.check_bench("ss_hot", [figures], noises)
    # the model bench's log at ss_hot, N = 24, with the trim's third ramp (by hand at 19af949,
    # 2026-12-23, SPICE tree 15b39d5): TDC quantization 632.9 fs
    assert figures["quantization"] == pytest.approx(632.9e-15, abs=0.1e-15)
