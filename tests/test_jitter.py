"""The noise estimate's loop side: the chip's lock points, the plant's gains, the loop's jitter by
source and the edge-by-edge check, on fitted sets and known spectra."""

import math
from pathlib import Path

import numpy as np
import pytest

from hakea import fit, jitter, model, phasenoise

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return fit.load(CASES / "fit_tt.json")


@pytest.fixture(scope="module")
def points(typical):
    return jitter.lock_points(typical)


def test_lock_points_are_the_cold_starts_registers(points):
    assert [point.ratio for point in points] == [12, 18, 24]
    for point in points:
        assert 0 <= point.band < 16 and 0 < point.word < 1023 and point.kp > 0 and point.ki > 0
    assert points[0].band > points[-1].band


def test_plant_gains_follow_the_ring_and_the_tdc(typical, points):
    point = points[-1]
    g_p, g_i = jitter.plant_gains(typical, point)
    ring = jitter.oscillator(typical, point.band)
    scale = point.ratio / (point.frequency_hz ** 2 * typical.delta_s)
    expected_p = point.kp / 16 * (abs(ring.proportional_hz) + abs(ring.removal_hz)) / 2 * scale
    expected_i = point.ki / 65536 * (ring.hz[point.word + 1] - ring.hz[point.word]) * scale
    assert g_p == pytest.approx(expected_p, rel=1e-12) and g_i == pytest.approx(expected_i, rel=1e-12)
    # the trim aims at G = 0.072, so the chip's gains sit near it
    assert g_p == pytest.approx(model.G, rel=0.25)
    halved, _ = jitter.plant_gains(typical, point, delta=2 * typical.delta_s)
    assert halved == pytest.approx(g_p / 2, rel=1e-12)


def test_hz_per_amp_is_the_tuning_slope_over_the_current_step(typical, points):
    point = points[-1]
    ring = jitter.oscillator(typical, point.band)
    currents = fit.currents(typical)
    expected = (ring.hz[point.word + 1] - ring.hz[point.word]) / (currents[point.word + 1] - currents[point.word])
    assert jitter.hz_per_amp(typical, point) == pytest.approx(expected, rel=1e-12)
    assert jitter.hz_per_amp(typical, point) > 0


def estimate_with(point, ring=None, white_time=None, output=0.0, g_p=0.072, g_i=0.072 / 64, shaped=None):
    sources = {"ring": ring or phasenoise.Ring(0.0, 0.0)}
    times = {"ref_buffer": 0.0, "tdc_first_tap": 0.0, "divider": 0.0} | (white_time or {})
    return jitter.Estimate(point, sources, times, output, g_p, g_i, shaped or {})


def test_frequency_domain_adds_the_sources_in_power(points):
    point = points[-1]
    estimate = estimate_with(point, white_time={"ref_buffer": 200e-15})
    jitter.frequency_domain(estimate, 1e-12 / math.sqrt(12))
    parts = [value for name, value in estimate.jitter.items()]
    assert estimate.frequency_domain == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12)
    assert estimate.jitter["ref_buffer"] > 0 and estimate.jitter["ring"] == 0
    doubled = estimate_with(point, white_time={"ref_buffer": 400e-15})
    jitter.frequency_domain(doubled, 1e-12 / math.sqrt(12))
    assert doubled.jitter["ref_buffer"] == pytest.approx(2 * estimate.jitter["ref_buffer"], rel=1e-9)


def test_a_shaped_source_equal_to_a_white_one_reads_the_same(points):
    point = points[-1]
    white = 3e3
    grid = np.geomspace(1e3, 1e10, 71)
    as_ring = estimate_with(point, ring=phasenoise.Ring(white, 0.0))
    as_table = estimate_with(point, shaped={"table": (grid, white / grid ** 2)})
    for estimate in (as_ring, as_table):
        jitter.frequency_domain(estimate, 1e-15)
    assert as_table.jitter["table"] == pytest.approx(as_ring.jitter["ring"], rel=1e-3)
    assert as_table.shaped_table()[0] == pytest.approx((1e3, white / 1e6))


def test_a_lowpass_source_below_the_loop_adds_almost_nothing(points):
    # a current noise filtered at 10 kHz, as the bias's RC filter does, is held off by the loop
    point = points[-1]
    grid = np.geomspace(1e3, 1e10, 71)
    flat = 1e4 / grid ** 2
    filtered = flat / (1 + (grid / 1e4) ** 2)
    estimate = estimate_with(point, shaped={"flat": (grid, flat), "filtered": (grid, filtered)})
    jitter.frequency_domain(estimate, 1e-15)
    assert estimate.jitter["filtered"] < 0.01 * estimate.jitter["flat"]


def test_the_edge_model_agrees_with_the_linear_loop_on_white_ring_noise(typical, points):
    point = points[-1]
    g_p, g_i = jitter.plant_gains(typical, point)
    estimate = estimate_with(point, ring=phasenoise.Ring(3e4, 0.0), g_p=g_p, g_i=g_i)
    estimate.limit_cycles = jitter.limit_cycles(typical, point)
    jitter.frequency_domain(estimate, typical.delta_s / math.sqrt(12))
    edges = jitter.time_domain(typical, estimate)
    assert edges == pytest.approx(estimate.frequency_domain, rel=0.15)


def test_supply_jitter_grows_with_the_pushing(points):
    point = points[-1]
    one = jitter.supply_jitter_per_mv(0.072, 0.072 / 64, point.frequency_hz, 3e9)
    two = jitter.supply_jitter_per_mv(0.072, 0.072 / 64, point.frequency_hz, -6e9)
    assert one > 0 and two == pytest.approx(2 * one, rel=1e-9)


def test_gap_and_bad_inputs():
    assert jitter.gap_pct(2.0, 2.2) == pytest.approx(10.0)
    assert jitter.gap_pct(2.2, 2.0) == pytest.approx(10.0)
    for pair in ((0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)):
        with pytest.raises(jitter.EstimateError):
            jitter.gap_pct(*pair)


def test_a_start_that_never_locks_leaves_no_lock_point(typical, monkeypatch):
    from hakea import coldstart

    def never(found, ratio):
        return coldstart.Start(ratio, None, 0, None, False, 3)

    monkeypatch.setattr(coldstart, "cold_start", never)
    with pytest.raises(jitter.EstimateError):
        jitter.lock_points(typical)
