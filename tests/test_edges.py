import math

import numpy as np
import pytest

from hakea import edges

CARRIER = 6e9
REFERENCE = 250e6
PERIOD = 1 / CARRIER
VDD = 0.7


def modulated_edges(count, tones, frequency=CARRIER, start=1e-9, envelope=None):
    """Edge k of a clock at `frequency` with TIE sum(a*sin(2*pi*f*t + phase)) at its own time t."""
    index = np.arange(count)
    grid = start + index / frequency
    times = grid.copy()
    for _ in range(60):
        error = sum(a * np.sin(2 * np.pi * f * times + phase) for a, f, phase in tones)
        if envelope is not None:
            error = error * envelope(times)
        times = grid + error
    return times


def amplitude_for(dbc, carrier=CARRIER):
    return 10 ** (dbc / 20) / (math.pi * carrier)


def sampled_clock(stop, amplitude, modulation, seed=1):
    """A 6 GHz clock waveform with sinusoidal phase modulation, on a non-uniform time grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.5e-12, int(stop / 0.9e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    delay = amplitude * np.sin(2 * np.pi * modulation * time)
    value = VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * CARRIER * (time - delay))))
    return time, value


# Crossings

def test_crossings_of_straight_edges_are_exact_and_not_swapped():
    rises = 50e-12 + np.arange(6) * 400e-12
    corners = np.sort(np.concatenate([rises, rises + 20e-12, rises + 200e-12, rises + 220e-12]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.2e-12, 1.7e-12, 3000))
    value = np.interp(time, corners, levels)

    rising = edges.crossings(time, value, VDD / 2, hysteresis=0.1)
    falling = edges.crossings(time, value, VDD / 2, hysteresis=0.1, direction="falling")
    assert rising.size == 6 and falling.size == 6
    assert np.allclose(rising, rises + 10e-12, rtol=0, atol=1e-18)
    assert np.allclose(falling, rises + 210e-12, rtol=0, atol=1e-18)

    # a threshold off centre moves rising edges later and falling edges earlier
    high = edges.crossings(time, value, 0.7 * VDD, hysteresis=0.1)
    low = edges.crossings(time, value, 0.7 * VDD, hysteresis=0.1, direction="falling")
    assert np.allclose(high, rises + 14e-12, rtol=0, atol=1e-18)
    assert np.allclose(low, rises + 206e-12, rtol=0, atol=1e-18)


def test_hysteresis_ignores_ringing_at_the_threshold():
    # rises through 0.35 V, rings back to 0.33 V, then goes on up
    time = np.array([0, 10, 20, 25, 30, 40, 60, 100, 110, 120, 140]) * 1e-12
    value = np.array([0, 0.2, 0.36, 0.33, 0.38, 0.7, 0.7, 0.7, 0.0, 0.0, 0.0])

    assert edges.crossings(time, value, 0.35).size == 2
    single = edges.crossings(time, value, 0.35, hysteresis=0.1)
    assert single.size == 1
    # the last crossing before the band is left, between 25 ps (0.33 V) and 30 ps (0.38 V)
    assert single[0] == pytest.approx(27e-12, abs=1e-18)
    assert edges.crossings(time, value, 0.35, hysteresis=0.1, direction="falling").size == 1


def test_no_edge_until_the_signal_has_been_low():
    time = np.arange(6) * 1e-12
    value = np.array([0.35, 0.5, 0.7, 0.7, 0.1, 0.0])
    assert edges.crossings(time, value, 0.35, hysteresis=0.1).size == 0
    assert edges.crossings(time, value, 0.35, hysteresis=0.1, direction="falling").size == 1


@pytest.mark.parametrize("time, value, problem", [
    ([], [], "empty"),
    ([0.0, 1e-12, 2e-12], [0.0, 0.7], "samples"),
    ([0.0, 1e-12, 2e-12], [0.0, math.nan, 0.7], "non-finite"),
    ([0.0, 2e-12, 2e-12], [0.0, 0.5, 0.7], "increase"),
    ([0.0, 2e-12, 1e-12], [0.0, 0.5, 0.7], "increase"),
    ([[0.0, 1e-12], [2e-12, 3e-12]], [0.0, 0.5, 0.7, 0.7], "flat"),
    (["0", "1e-12", "two"], [0.0, 0.5, 0.7], "numbers"),
])
def test_crossings_reject_bad_waveforms(time, value, problem):
    with pytest.raises(ValueError, match=problem):
        edges.crossings(time, value, 0.35)


def test_crossings_reject_bad_settings():
    time, value = [0.0, 1e-12, 2e-12], [0.0, 0.5, 0.7]
    with pytest.raises(ValueError, match="direction"):
        edges.crossings(time, value, 0.35, direction="up")
    with pytest.raises(ValueError, match="hysteresis"):
        edges.crossings(time, value, 0.35, hysteresis=-0.1)
    with pytest.raises(ValueError, match="level"):
        edges.crossings(time, value, None)
    with pytest.raises(ValueError, match="level"):
        edges.crossings(time, value, "0.35")


# Time-interval error

def test_tie_against_a_given_grid_has_the_right_sign():
    times = 2e-9 + np.arange(20) * PERIOD
    times[3] += 1e-12
    times[7] -= 2e-12
    error = edges.tie(times, period=PERIOD, start=2e-9)
    expected = np.zeros(20)
    expected[3], expected[7] = 1e-12, -2e-12
    assert np.allclose(error, expected, rtol=0, atol=1e-20)

    # a clock 0.1% slow drifts late against the nominal grid
    slow = 2e-9 + np.arange(20) * PERIOD * 1.001
    drift = edges.tie(slow, period=PERIOD, start=2e-9)
    assert drift[-1] == pytest.approx(19 * PERIOD * 1e-3, rel=1e-6, abs=0)


def test_tie_against_a_fitted_grid():
    times = 3e-9 + np.arange(50) * PERIOD * 1.002
    assert np.max(np.abs(edges.tie(times))) < 1e-20
    start, period = edges.grid(times)
    assert period == pytest.approx(PERIOD * 1.002, rel=1e-12, abs=0)
    assert start == pytest.approx(3e-9, abs=1e-20)

    # with the period given only the start is fitted, so the ramp stays
    ramp = edges.tie(times, period=PERIOD)
    assert ramp[-1] - ramp[0] == pytest.approx(49 * PERIOD * 0.002, rel=1e-9, abs=0)
    assert abs(np.mean(ramp)) < 1e-20


@pytest.mark.parametrize("times, problem", [
    ([], "empty"),
    ([1e-9, 1e-9 + PERIOD], "at least 3"),
    ([1e-9, math.inf, 1e-9 + 2 * PERIOD], "non-finite"),
    ([1e-9, 1e-9 + PERIOD, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD], "increase"),
    ([1e-9 + PERIOD, 1e-9, 1e-9 + 2 * PERIOD], "increase"),
    (list(1e-9 + PERIOD * np.array([0, 1, 2, 4, 5, 6])), "missing or extra"),
    (list(1e-9 + PERIOD * np.array([0, 1, 1.4, 2, 3, 4])), "missing or extra"),
    ([[1e-9, 2e-9], [3e-9, 4e-9]], "flat"),
    (["1e-9", "x", "3e-9"], "numbers"),
    (None, "flat"),
])
def test_tie_rejects_bad_edge_lists(times, problem):
    with pytest.raises(ValueError, match=problem):
        edges.tie(times)


def test_tie_needs_a_period_with_a_start():
    with pytest.raises(ValueError, match="period"):
        edges.tie(np.arange(10) * PERIOD, start=0.0)


# Phase modulation and spurs

@pytest.mark.parametrize("amplitude, modulation", [(2e-12, 37e6), (0.5e-12, 110e6)])
def test_phase_modulation_recovered_from_a_waveform(amplitude, modulation):
    time, value = sampled_clock(330e-9, amplitude, modulation)
    found = edges.crossings(time, value, VDD / 2, hysteresis=0.1)
    assert found.size > 1900

    frequency, level = edges.tone(found, 5e6, 1e9)
    assert frequency == pytest.approx(modulation, rel=0.01, abs=0)
    assert level == pytest.approx(amplitude, rel=0.01, abs=0)

    # a late edge is a positive error
    expected = amplitude * np.sin(2 * np.pi * modulation * found)
    assert np.corrcoef(edges.tie(found), expected)[0, 1] > 0.99


def test_tone_reads_the_same_off_the_nominal_frequency():
    times = modulated_edges(3000, [(1.5e-12, 45e6, 0.7)], frequency=6.013e9)
    frequency, level = edges.tone(times, 10e6, 200e6)
    assert frequency == pytest.approx(45e6, rel=1e-4, abs=0)
    assert level == pytest.approx(1.5e-12, rel=1e-3, abs=0)


def test_sideband_relation():
    # 1 ps at 6 GHz: beta = 37.7 mrad, each sideband 18.85 mrad
    assert edges.sideband_dbc(1e-12, 6e9) == pytest.approx(-34.494, abs=0.001)
    assert edges.sideband_dbc(2e-12, 6e9) == pytest.approx(-34.494 + 6.021, abs=0.001)
    assert edges.sideband_dbc(0.0, 6e9) == -math.inf


@pytest.mark.parametrize("dbc", [-30.0, -42.0])
def test_known_spur_recovered(dbc):
    times = modulated_edges(960, [(amplitude_for(dbc), REFERENCE, 0.4)])
    assert edges.spur_dbc(times, REFERENCE, 24, REFERENCE) == pytest.approx(dbc, abs=0.5)
    assert edges.spur_dbc(times, REFERENCE, 24, REFERENCE, carrier=CARRIER) == pytest.approx(dbc, abs=0.05)
    assert edges.spur_dbc(times, 2 * REFERENCE, 24, REFERENCE) < -80


@pytest.mark.parametrize("first, second", [(-36.0, -47.0), (-47.0, -36.0)])
def test_two_spurs_each_recovered_from_the_last_window(first, second):
    # 16 reference cycles of a -20 dBc spur, then 24 cycles with the two spurs under test
    switch = 1e-9 + (16 * 24 - 0.5) * PERIOD
    large = amplitude_for(-20.0)
    tones = [(amplitude_for(first), REFERENCE, 0.4), (amplitude_for(second), 2 * REFERENCE, 2.1)]
    times = modulated_edges(960, tones)
    disturbed = modulated_edges(960, [(large, REFERENCE, 1.0)])
    times = np.where(times < switch, disturbed, times)
    # and the clock 20 ppm fast, which the fitted grid takes up
    times = times[0] + (times - times[0]) / (1 + 20e-6)

    assert edges.spur_dbc(times, REFERENCE, 24, REFERENCE) == pytest.approx(first, abs=0.1)
    assert edges.spur_dbc(times, 2 * REFERENCE, 24, REFERENCE) == pytest.approx(second, abs=0.1)


def test_spur_rejects_bad_windows():
    times = modulated_edges(960, [(amplitude_for(-40.0), REFERENCE, 0.0)])
    with pytest.raises(ValueError, match="need 1440 edges"):
        edges.spur_dbc(times, REFERENCE, 60, REFERENCE)
    with pytest.raises(ValueError, match="need 576 edges"):
        edges.spur_dbc(times[:500], REFERENCE, 24, REFERENCE)
    with pytest.raises(ValueError, match="not a whole number"):
        edges.spur_dbc(times, 100e6, 24, REFERENCE)
    with pytest.raises(ValueError, match="whole number"):
        edges.spur_dbc(times, REFERENCE, 2.5, REFERENCE)
    with pytest.raises(ValueError, match="whole multiple"):
        edges.spur_dbc(modulated_edges(960, [], frequency=6.1e9), REFERENCE, 24, REFERENCE)
    with pytest.raises(ValueError, match="whole multiple"):
        edges.spur_dbc(times, REFERENCE, 24, REFERENCE, carrier=5.99e9)


@pytest.mark.parametrize("times, problem", [
    ([], "empty"),
    ([1e-9, math.nan, 2e-9], "non-finite"),
    (np.concatenate([np.arange(300), np.arange(299, 900)]) * PERIOD, "increase"),
    (np.delete(np.arange(900), 700) * PERIOD, "missing or extra"),
    ("garbled", "numbers"),
])
def test_spur_rejects_bad_edge_lists(times, problem):
    with pytest.raises(ValueError, match=problem):
        edges.spur_dbc(times, REFERENCE, 24, REFERENCE)


# Jitter

@pytest.mark.parametrize("amplitude", [1e-12, 2e-12])
def test_rms_jitter_of_a_tone_on_an_offset_clock(amplitude):
    times = modulated_edges(2400, [(amplitude, 25e6, 0.2)], frequency=6.02e9)
    assert edges.rms_jitter(times) == pytest.approx(amplitude / math.sqrt(2), rel=0.01, abs=0)


@pytest.mark.parametrize("slow, fast", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_integrated_jitter_splits_by_band(slow, fast):
    # 2 us of edges: bins of 0.5 MHz, tones at 20 and 90 MHz
    times = modulated_edges(12000, [(slow, 20e6, 0.3), (fast, 90e6, 1.1)])
    assert edges.integrated_jitter(times, 10e6, 50e6) == pytest.approx(slow / math.sqrt(2), rel=0.01, abs=0)
    assert edges.integrated_jitter(times, 50e6, 125e6) == pytest.approx(fast / math.sqrt(2), rel=0.01, abs=0)
    both = math.sqrt(slow ** 2 + fast ** 2) / math.sqrt(2)
    assert edges.integrated_jitter(times, 2e6, 3e9) == pytest.approx(both, rel=0.01, abs=0)


def test_integrated_jitter_of_white_noise():
    rng = np.random.default_rng(7)
    sigma = 0.5e-12
    times = 1e-9 + np.arange(20000) * PERIOD + rng.normal(0, sigma, 20000)
    # a third of the band from 0 to 3 GHz holds a third of the power
    assert edges.integrated_jitter(times, 1e9, 2e9) == pytest.approx(sigma / math.sqrt(3), rel=0.03, abs=0)
    assert edges.integrated_jitter(times, 1e6, 2.99e9) == pytest.approx(sigma, rel=0.03, abs=0)


def test_integrated_jitter_refuses_what_a_short_record_cannot_give():
    times = modulated_edges(960, [(1e-12, REFERENCE, 0.0)])
    with pytest.raises(ValueError, match="resolves nothing below"):
        edges.integrated_jitter(times, 10e3, 125e6)
    with pytest.raises(ValueError, match="half the clock"):
        edges.integrated_jitter(times, 20e6, 4e9)
    with pytest.raises(ValueError, match="below high"):
        edges.integrated_jitter(times, 125e6, 20e6)
    with pytest.raises(ValueError, match="empty"):
        edges.integrated_jitter([], 20e6, 125e6)
    with pytest.raises(ValueError, match="at least 8"):
        edges.integrated_jitter(times[:5], 20e6, 125e6)
    with pytest.raises(ValueError, match="missing or extra"):
        edges.integrated_jitter(np.delete(times, 500), 20e6, 125e6)
    with pytest.raises(ValueError, match="empty"):
        edges.rms_jitter([])
    with pytest.raises(ValueError, match="increase"):
        edges.rms_jitter(times[::-1])


def test_tone_rejects_bad_bands():
    times = modulated_edges(960, [(1e-12, REFERENCE, 0.0)])
    with pytest.raises(ValueError, match="too short"):
        edges.tone(times, 1e6, 1e9)
    with pytest.raises(ValueError, match="half the clock"):
        edges.tone(times, 20e6, 4e9)
    with pytest.raises(ValueError, match="empty"):
        edges.tone([], 20e6, 1e9)


def test_later_of_repeats_keeps_the_second_sample_of_a_repeated_time():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12, 2e-12, 3e-12])
    assert list(edges.later_of_repeats(time)) == [True, False, True, False, True, True]
    # nothing repeated: every sample stays
    assert edges.later_of_repeats(np.array([0.0, 1e-12, 2e-12])).all()
    # a time that goes back drops the sample before it; the loop's reader refuses such a record
    mask = edges.later_of_repeats(np.array([0.0, 2e-12, 1e-12]))
    assert list(mask) == [True, False, True]
