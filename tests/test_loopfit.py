import math

import numpy as np
import pytest

from hakea import loopfit


# Settling

def test_settle_cycles_known_answer():
    codes = [0, 0, 5, 4, 3, 2, 2, 1, 0, -1] + [0] * 30
    # cycle 7 is the first of the final run within one LSB, five cycles after the step in cycle 2
    assert loopfit.settle_cycles(codes, 2) == 5
    assert loopfit.settle_cycles(codes, 0) == 7


@pytest.mark.parametrize("late", [2, -2])
def test_a_late_excursion_of_either_sign_restarts_the_count(late):
    codes = [6, 3, 1, 0] + [0] * 36
    assert loopfit.settle_cycles(codes, 0) == 2
    codes[20] = late
    assert loopfit.settle_cycles(codes, 0) == 21
    codes[20] = late // 2
    assert loopfit.settle_cycles(codes, 0) == 2


@pytest.mark.parametrize("first, second", [(7, 2), (2, 7)])
def test_the_later_excursion_sets_the_count_whatever_its_size(first, second):
    codes = [0] * 40
    codes[5], codes[12] = first, second
    assert loopfit.settle_cycles(codes, 1) == 12


def test_settle_cycles_edge_cases():
    assert loopfit.settle_cycles([0, 1, -1, 0], 0) == 0
    assert loopfit.settle_cycles([0, 0, 3, 0], 2) == 1
    # a code out of band before the step doesn't count
    assert loopfit.settle_cycles([8, 8, 0, 1], 2) == 0


def test_a_run_that_ends_unsettled_cannot_pass():
    codes = [6, 4, 2] + [0] * 36 + [2]
    assert loopfit.settle_cycles(codes, 0) == 41
    assert loopfit.settle_cycles(codes, 4) == 37
    # even when only the last code is inside the band, the count stays below that
    assert loopfit.settle_cycles([6] * 39 + [1], 0) == 39


@pytest.mark.parametrize("codes, step, problem", [
    ([], 0, "empty"),
    ([0, 1, 0], 3, "outside"),
    ([0, 1, 0], -1, "outside"),
    ([0, 1, 0], 1.5, "whole cycle"),
    ([0, 1, 0], "1", "whole cycle"),
    ([0, 1, 0], None, "whole cycle"),
    ([0, 1.5, 0], 0, "not a whole number"),
    ([0, 9, 0], 0, "not a whole number"),
    ([0, -9, 0], 0, "not a whole number"),
    ([0, math.nan, 0], 0, "not a whole number"),
    ([[0, 1], [0, 1]], 0, "flat"),
    (["0", "x"], 0, "numbers"),
])
def test_settle_cycles_rejects_bad_input(codes, step, problem):
    with pytest.raises(ValueError, match=problem):
        loopfit.settle_cycles(codes, step)


# Trim ramp

def quantised_ramp(slope, count=40, start=-5.2):
    return np.clip(np.round(start + slope * np.arange(count)), -8, 8).astype(int)


@pytest.mark.parametrize("slope", [0.3, -0.3, 0.45])
def test_ramp_gain_known_slope(slope):
    codes = quantised_ramp(slope, start=-6.5 if slope > 0 else 6.5)
    gain, residual = loopfit.ramp_gain(codes, 4, 31, code_step=4)
    assert gain == pytest.approx(slope / 4, rel=0.02, abs=0)
    assert 0.15 < residual < 0.4

    # twice the DAC step for the same ramp is half the gain, and a negative step flips it
    assert loopfit.ramp_gain(codes, 4, 31, code_step=8).gain == pytest.approx(gain / 2, rel=1e-12, abs=0)
    assert loopfit.ramp_gain(codes, 4, 31, code_step=-4).gain == pytest.approx(-gain, rel=1e-12, abs=0)


def test_ramp_residual_shows_a_wrong_code():
    codes = quantised_ramp(0.3)
    clean = loopfit.ramp_gain(codes, 0, 30, 2).residual
    codes[15] += 4
    assert loopfit.ramp_gain(codes, 0, 30, 2).residual > 2 * clean


def test_end_codes_outside_the_window_are_allowed():
    codes = quantised_ramp(0.4, count=60, start=-12)
    assert codes[0] == -8 and codes[-1] == 8
    gain, _ = loopfit.ramp_gain(codes, 12, 45, 1)
    assert gain == pytest.approx(0.4, rel=0.02, abs=0)


@pytest.mark.parametrize("first, last, problem", [
    (4, 26, "at least 24"),
    (30, 6, "at least 24"),
    (0, 40, "outside"),
])
def test_ramp_gain_rejects_short_or_missing_windows(first, last, problem):
    with pytest.raises(ValueError, match=problem):
        loopfit.ramp_gain(quantised_ramp(0.3), first, last, 4)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_gain_rejects_end_codes_in_the_window(sign):
    codes = sign * quantised_ramp(0.5, start=-4)
    with pytest.raises(ValueError, match="end code"):
        loopfit.ramp_gain(codes, 0, 39, 4)


def test_ramp_gain_rejects_flat_ramps_and_bad_steps():
    with pytest.raises(loopfit.FlatRamp, match="flat"):
        loopfit.ramp_gain([0] * 30, 0, 29, 4)
    with pytest.raises(ValueError, match="flat"):
        loopfit.ramp_gain([0] * 27 + [1] * 3, 0, 29, 4)
    for step in (0, math.nan, None, "4"):
        with pytest.raises(ValueError, match="code_step"):
            loopfit.ramp_gain(quantised_ramp(0.3), 0, 30, step)
    for codes in ([], [0.5] * 30, [9] * 30, "garbled"):
        with pytest.raises(ValueError):
            loopfit.ramp_gain(codes, 0, 29, 4)


# Loop gains

def test_gains_known_answer():
    found = loopfit.gains(0.0075, 0.195)
    assert found.kp == pytest.approx(9.6, rel=1e-12, abs=0)
    assert found.kp_code == 154
    assert found.kp_held == 9.625
    assert found.ki == pytest.approx(0.072 / 64 / 0.195, rel=1e-12, abs=0)
    assert found.ki_code == 378
    assert found.ki_held == 378 / 65536


def test_gains_are_not_swapped():
    found = loopfit.gains(0.195, 0.0075)
    assert found.kp == pytest.approx(0.072 / 0.195, rel=1e-12, abs=0)
    assert found.kp_code == 6
    assert found.ki == pytest.approx(0.15, rel=1e-12, abs=0)
    assert found.ki_code == 9830


def test_gains_round_to_nearest_and_saturate():
    assert loopfit.gains(1.0, 1.0, target=100.5 / 16).kp_code == 101
    assert loopfit.gains(1.0, 1.0, target=100.4 / 16).kp_code == 100
    assert loopfit.gains(1.0, 1.0, target=64 * 2.6 / 65536).ki_code == 3
    assert loopfit.gains(1.0, 1.0, target=64 * 2.4 / 65536).ki_code == 2

    fast = loopfit.gains(0.004, 0.3)
    assert fast.kp == pytest.approx(18.0)
    assert (fast.kp_code, fast.kp_held) == (255, 15.9375)

    assert loopfit.gains(0.01, 1e3).ki_code == 1


def test_gains_follow_target_and_ratio():
    base = loopfit.gains(0.01, 0.3)
    double = loopfit.gains(0.01, 0.3, target=0.144)
    assert double.kp == pytest.approx(2 * base.kp)
    assert double.ki == pytest.approx(2 * base.ki)
    assert loopfit.gains(0.01, 0.3, ratio=32).ki == pytest.approx(2 * base.ki)


@pytest.mark.parametrize("g_p, g_i", [(-0.0075, 0.195), (0.0075, -0.195), (0, 0.195), (0.0075, 0),
                                      (math.nan, 0.195), (0.0075, math.inf), (None, 0.195), ("x", 0.195)])
def test_gains_reject_wrong_sign_or_garbled_gains(g_p, g_i):
    with pytest.raises(ValueError, match="g_p|g_i"):
        loopfit.gains(g_p, g_i)


# Power

def test_power_of_a_constant_current():
    time = np.cumsum(np.random.default_rng(2).uniform(0.1e-12, 2e-12, 500))
    assert loopfit.power_mw(time, np.full(500, 10e-3), 0.7) == pytest.approx(7.0, rel=1e-12, abs=0)
    assert loopfit.power_mw(time, np.full(500, 20e-3), 0.7) == pytest.approx(14.0, rel=1e-12, abs=0)


def test_power_on_a_non_uniform_grid_with_a_window():
    # triangular pulse, 0 to 20 mA and back over 2 ns, sampled unevenly
    time = np.array([0, 0.1, 0.35, 1.0, 1.2, 1.9, 2.0]) * 1e-9
    current = np.interp(time, [0, 1e-9, 2e-9], [0, 20e-3, 0])
    assert loopfit.power_mw(time, current, 0.7) == pytest.approx(7.0, rel=1e-12, abs=0)

    # rising half only, from 0.3 to 0.9 ns: 6 mA on average, ends interpolated
    ramp = np.array([0, 0.13, 0.42, 0.55, 0.97, 1.0]) * 1e-9
    assert loopfit.power_mw(ramp, ramp * 1e7, 0.7, start=0.3e-9, stop=0.9e-9) == pytest.approx(4.2, rel=1e-12, abs=0)

    # with the supply as a waveform
    supply = np.full(time.size, 0.7)
    supply[3] = 0.6
    drooped = loopfit.power_mw(time, current, supply)
    # 0.1 V less at the 20 mA sample, whose trapezoids span 0.35 to 1.2 ns
    assert drooped == pytest.approx(7.0 - 0.1 * 20e-3 * 0.85e-9 / 2 / 2e-9 * 1e3, rel=1e-12, abs=0)


def test_power_refuses_the_source_sign():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="negative"):
        loopfit.power_mw(time, np.full(11, -10e-3), 0.7)


@pytest.mark.parametrize("time, current, volts, window, problem", [
    ([], [], 0.7, {}, "samples"),
    ([0, 1e-9], [1e-3], 0.7, {}, "samples"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3], 0.7, {}, "current has"),
    ([0, 1e-9, 2e-9], [1e-3, math.nan, 1e-3], 0.7, {}, "non-finite"),
    ([0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.7, {}, "increase"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], -0.7, {}, "volts"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], "0.7", {}, "volts"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], [0.7, 0.7], {}, "volts has"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, {"start": 1e-9, "stop": 3e-9}, "not inside"),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, {"start": 1.5e-9, "stop": 0.5e-9}, "not inside"),
    ([[0, 1e-9], [2e-9, 3e-9]], [1e-3] * 4, 0.7, {}, "flat"),
    (["0", "x", "2e-9"], [1e-3] * 3, 0.7, {}, "numbers"),
])
def test_power_rejects_bad_input(time, current, volts, window, problem):
    with pytest.raises(ValueError, match=problem):
        loopfit.power_mw(time, current, volts, **window)
