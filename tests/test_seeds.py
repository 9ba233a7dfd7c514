"""Seeded cold starts: the plan, the linear loop at the plant's true gains, and the 3-sigma and
worst picker."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from hakea import coldstart, fit, jitter, model, plant, seeds

ROOT = Path(__file__).resolve().parent.parent
FIT_TT = ROOT / "tests" / "cases" / "fit_tt.json"


# plan

def test_the_plan_covers_every_n_residue_and_draw():
    cases = seeds.plan()
    assert len(cases) == seeds.SEEDS >= 200
    assert [case.seed for case in cases] == list(range(1, seeds.SEEDS + 1))
    for ratio in model.RATIOS:
        own = [case for case in cases if case.ratio == ratio]
        assert len(own) == seeds.SEEDS // len(model.RATIOS)
        assert {case.residue for case in own} == set(seeds.RESIDUES)
        assert {(case.residue, case.draw) for case in own} == {(residue, draw) for residue in seeds.RESIDUES
                                                               for draw in seeds.DRAWS}
        assert len({case.phase for case in own}) == coldstart.PHASES
    with pytest.raises(ValueError):
        seeds.plan(12)


@pytest.mark.parametrize("tdc_draws", [8, 5])
def test_every_n_meets_every_tdc_draw(tdc_draws):
    cases = seeds.plan(tdc_draws=tdc_draws)
    assert [case.tdc for case in cases[:tdc_draws + 1]] == list(range(tdc_draws)) + [0]
    for ratio in model.RATIOS:
        assert {case.tdc for case in cases if case.ratio == ratio} == set(range(tdc_draws))
    assert {case.tdc for case in seeds.plan()} == {0}
    for bad in (0, -1, 2.0, True):
        with pytest.raises(ValueError, match="TDC draw count"):
            seeds.plan(tdc_draws=bad)


# linear loop at the true gains

def test_the_tdc_step_around_zero_is_the_mean_of_three_codes():
    uniform = model.Converter.uniform(6.5e-12).thresholds
    assert seeds.local_step(uniform) == pytest.approx(6.5e-12, rel=1e-12)
    narrow = uniform.copy()
    narrow[7] += 1.5e-12
    narrow[8] -= 1.5e-12
    # code zero 3 ps narrow, codes +-1 1.5 ps wide each: the three still span 19.5 ps
    assert seeds.local_step(narrow) == pytest.approx(6.5e-12, rel=1e-12)
    narrow[6] += 3e-12
    assert seeds.local_step(narrow) == pytest.approx(5.5e-12, rel=1e-12)
    with pytest.raises(ValueError):
        seeds.local_step(uniform[:15])
    with pytest.raises(ValueError):
        seeds.local_step(uniform[::-1])


def test_true_gains_match_the_plants_own_drift():
    # Held one integral code off a 6 GHz lock, the plant drifts DIV by G_I for Ki = 1 LSB a step
    # of error, and one proportional code either way by G_P for Kp = 1 code on the mean.
    found = fit.load(FIT_TT)
    band = model.band_search(fit.mid_code_hz(found), 24 * model.F_REF)
    step = 6.5e-12

    def drift(word, p):
        chosen = plant.Plant(found, 24, 0.0)
        chosen.set_residue(band, 0.0)
        taus = [chosen.cycle(band, word, p)["tau"] for _ in range(4)]
        assert np.ptp(np.diff(taus)) < 1e-18
        return (taus[1] - taus[0]) / step

    held = plant.Plant(found, 24, 0.0)
    held.set_residue(band, 0.0)
    hz_per_code, hz_per_p = held.gains(band, (512 << 16) + 0x8000)
    g_p, g_i = seeds.true_gains(24, 16, 65536, hz_per_code, hz_per_p, step)
    assert drift(513, 0) == pytest.approx(g_i, rel=1e-3)
    assert (drift(512, 64 | 1) - drift(512, 1)) / 2 == pytest.approx(g_p, rel=1e-3)
    assert 0.01 < g_p < 0.02 and 0.1 < g_i < 0.5


def test_the_linear_loop_at_the_design_gains_is_4_mhz():
    bandwidth, peaking = seeds.linear_figures(0.072, 0.072 / 64)
    assert bandwidth == pytest.approx(3.93e6, rel=0.01)
    assert peaking == pytest.approx(1.20, abs=0.02)
    doubled, _ = seeds.linear_figures(0.144, 0.144 / 64)
    assert doubled > 2 * bandwidth


def test_true_gains_from_registers_and_a_known_plant():
    # 130 kHz a proportional code, 2.6 MHz an integral LSB, 6.5 ps at 6 GHz: 1.0256e-7 LSB a cycle per Hz
    g_p, g_i = seeds.true_gains(24, 86, 283, 2.6e6, 130e3, 6.5e-12)
    scale = 24 / (6e9 ** 2 * 6.5e-12)
    assert g_p == pytest.approx(86 / 16 * 130e3 * scale, rel=1e-12) == pytest.approx(0.0717, rel=1e-3)
    assert g_i == pytest.approx(283 / 65536 * 2.6e6 * scale, rel=1e-12)
    halved, _ = seeds.true_gains(24, 86, 283, 2.6e6, 130e3, 13e-12)
    assert halved == pytest.approx(g_p / 2, rel=1e-12)
    for bad in (0.0, -1.0, math.nan, None):
        with pytest.raises(ValueError):
            seeds.true_gains(24, 86, 283, bad, 130e3, 6.5e-12)


# picker

def test_pick_takes_the_far_group_and_the_pooled_sigma_in_both_orders():
    # two groups with residuals of +-1% and +-3%: sigma sqrt((4 * 1 + 4 * 9) / (8 - 2)) %
    values = [4.04, 3.96, 4.04, 3.96, 3.09, 2.91, 3.09, 2.91]
    groups = ["a"] * 4 + ["b"] * 4
    sigma = math.sqrt((4 * 0.01 ** 2 + 4 * 0.03 ** 2) / 6)
    for order in (slice(None), slice(None, None, -1)):
        high = seeds.pick(values[order], groups[order], "high", relative=True)
        low = seeds.pick(values[order], groups[order], "low", relative=True)
        assert high.sigma == pytest.approx(sigma, rel=1e-12)
        assert high.three_sigma == pytest.approx(4.0 * (1 + 3 * sigma), rel=1e-12)
        assert low.three_sigma == pytest.approx(3.0 * (1 - 3 * sigma), rel=1e-12)
        assert (high.worst, low.worst) == (4.04, 2.91)
        assert high.row() == high.three_sigma and low.row() == low.three_sigma
        assert high.count == low.count == 8


def test_pick_in_the_figures_unit_and_the_worst_when_it_is_further():
    values = [1.0, 1.2, 1.0, 1.2, 0.9, 3.5]
    for order in (slice(None), slice(None, None, -1)):
        picked = seeds.pick(values[order], [0] * 6, "high", relative=False)
        mean = sum(values) / 6
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / 5)
        assert picked.three_sigma == pytest.approx(mean + 3 * sigma, rel=1e-12)
        assert picked.worst == 3.5
        assert picked.row() == max(picked.three_sigma, 3.5)
        lowest = seeds.pick(values[order], [0] * 6, "low", relative=False)
        assert lowest.worst == 0.9 and lowest.row() == min(lowest.three_sigma, 0.9)


@pytest.mark.parametrize("values, groups, side", [
    ([], [], "high"), ([1.0, 2.0], [0], "high"), ([1.0, math.nan, 2.0], [0, 0, 0], "high"),
    ([1.0, 2.0, 3.0], [0, 0, 0], "up"), ([1.0, 2.0, 3.0], [0, 1, 2], "high")])
def test_pick_fails_on_bad_input(values, groups, side):
    with pytest.raises(ValueError):
        seeds.pick(values, groups, side, relative=False)


# noise at every N

def noise(scale):
    return model.Noise(ring_period_jitter=50e-15 * scale, ref_jitter=300e-15 * scale, threshold_noise=140e-15,
                       ring_flicker=1e7 * scale, ring_shaped=((1e5, 1e-8 * scale), (1e7, 1e-11 * scale)))


def test_noise_at_the_lock_points_is_theirs_and_between_them_geometric():
    noises = {12: noise(1.0), 18: noise(2.0), 24: noise(4.0)}
    for ratio, own in noises.items():
        found = jitter.noise_at(noises, ratio)
        assert found.ref_jitter == own.ref_jitter and found.ring_flicker == own.ring_flicker
        assert found.ring_period_jitter == pytest.approx(own.ring_period_jitter, rel=1e-12)
    # N = 15 sits at log(15/12)/log(18/12) of the way in log frequency
    weight = math.log(15 / 12) / math.log(18 / 12)
    middle = jitter.noise_at(noises, 15)
    assert middle.ring_flicker == pytest.approx(1e7 * 2 ** weight, rel=1e-12)
    assert middle.ref_jitter == pytest.approx(300e-15 * 2 ** weight, rel=1e-12)
    assert middle.threshold_noise == pytest.approx(140e-15, rel=1e-12)
    assert middle.ring_shaped[0][1] == pytest.approx(1e-8 * 2 ** weight, rel=1e-9)
    # the ring's white phase noise 2 f0^3 sigma^2 is what is interpolated
    coefficient = [2 * (ratio * model.F_REF) ** 3 * jitter.noise_at(noises, ratio).ring_period_jitter ** 2
                   for ratio in (12, 15, 18)]
    assert coefficient[1] == pytest.approx(coefficient[0] * (coefficient[2] / coefficient[0]) ** weight, rel=1e-9)


def test_missing_or_garbled_noise_inputs_fail(tmp_path):
    noises = {12: noise(1.0), 18: noise(2.0), 24: noise(4.0)}
    with pytest.raises(jitter.EstimateError, match="lock points"):
        jitter.noise_at({12: noise(1.0), 24: noise(4.0)}, 18)
    with pytest.raises(jitter.EstimateError, match="not a model.Noise"):
        jitter.noise_at({**noises, 18: {"ring_period_jitter": 5e-14}}, 18)
    for ratio in (11, 25, 18.0):
        with pytest.raises(jitter.EstimateError):
            jitter.noise_at(noises, ratio)
    with pytest.raises(jitter.EstimateError, match="no noise record"):
        jitter.read_noise(tmp_path / "noise_n12.json")
    record = {"ratio": 12, "model_noise": {"ring_period_jitter": 5e-14, "ref_jitter": 3e-13, "threshold_noise": 1.4e-13,
                                          "ring_flicker": 6e6, "ring_shaped": [[1e5, 1e-8], [1e7, 1e-11]]}}
    good = tmp_path / "good.json"
    good.write_text(json.dumps(record))
    assert jitter.read_noise(good)[0] == 12
    for garbled in (json.dumps(record)[:60], json.dumps({"ratio": 12}),
                    json.dumps(record).replace("6000000.0", "-6000000.0"),
                    json.dumps(record).replace("5e-14", "\"fast\"")):
        path = tmp_path / "garbled.json"
        path.write_text(garbled)
        with pytest.raises(jitter.EstimateError):
            jitter.read_noise(path)


# one seed

def test_one_seed_locks_and_measures_its_response():
    found = fit.load(FIT_TT)
    case = seeds.Case(7, 24, 0.03, 4, "nominal")
    result = seeds.run_case(found, case, noise(1.0), fit.thresholds(found))
    assert result.problem is None and result.start.cycles is not None
    assert 3e6 < result.bandwidth_hz < 5e6 and 3e6 < result.linear_bandwidth_hz < 5e6
    again = seeds.run_case(found, case, noise(1.0), fit.thresholds(found))
    assert (again.bandwidth_hz, again.start) == (result.bandwidth_hz, result.start)


# the bench's rows

def bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_bench_takes_each_row_at_the_worse_of_measured_and_linear(capsys):
    noises = {12: noise(1.0), 18: noise(2.0), 24: noise(4.0)}
    figures = bench().seeded_rows(fit.load(FIT_TT), noises, count=52)
    printed = capsys.readouterr().out
    assert figures["seeds"] == 52 and figures["cold_start_failures"] == 0
    for name, pick, unit in (("bandwidth_min", min, "mhz"), ("bandwidth_max", max, "mhz"), ("peaking", max, "db")):
        candidates = [figures[f"{name}_{kind}{how}_{unit}"] for kind in ("", "linear_") for how in ("3sigma", "worst")]
        assert figures[f"{name}_{unit}" if name != "peaking" else "peaking_db"] == pick(candidates)
    assert figures["lock_time_us"] == max(figures["lock_time_3sigma_us"], figures["lock_time_worst_us"])
    assert figures["bandwidth_min_mhz"] < figures["bandwidth_max_mhz"]
    assert "# N 24: 4 of 4 seeds locked" in printed and "retried_starts" in figures


def test_the_bench_prints_no_rows_when_a_start_never_locks(monkeypatch):
    module = bench()
    real = seeds.run_case

    def one_lost(found, case, chosen_noise, thresholds):
        result = real(found, case, chosen_noise, thresholds)
        if case.seed == 5:
            start = coldstart.Start(case.ratio, case.residue, case.phase, None, True, 3)
            return seeds.Seeded(case, start, problem="never locked")
        return result

    monkeypatch.setattr(module.seeds, "run_case", one_lost)
    figures = module.seeded_rows(fit.load(FIT_TT), {12: noise(1.0), 18: noise(2.0), 24: noise(4.0)}, count=52)
    assert figures["cold_start_failures"] == 1
    for row in ("lock_time_us", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db"):
        assert row not in figures
