import math

import numpy as np
import pytest

from hakea import dco


def clock(hz, start, stop, phase=0.0):
    return np.arange(start + phase / hz, stop, 1 / hz)


# Frequency from edges

def test_frequency_of_known_clock():
    edges = clock(5e9, 0, 4e-9, 0.3)
    assert dco.frequency(edges, 0, 4e-9) == pytest.approx(5e9, rel=1e-9)


def test_frequency_uses_only_its_window():
    edges = np.concatenate([clock(2e9, 0, 3e-9), clock(6e9, 3.05e-9, 6e-9)])
    assert dco.frequency(edges, 0, 2.9e-9) == pytest.approx(2e9, rel=1e-9)
    assert dco.frequency(edges, 3.1e-9, 6e-9) == pytest.approx(6e9, rel=1e-9)


def test_frequency_fails_on_missing_edge():
    edges = np.delete(clock(5e9, 0, 4e-9), 7)
    with pytest.raises(ValueError, match="missing or extra"):
        dco.frequency(edges, 0, 4e-9)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 2e-9, math.nan, 4e-9], [3e-9, 2e-9, 1e-9]])
def test_frequency_fails_on_empty_short_or_garbled(edges):
    with pytest.raises(ValueError):
        dco.frequency(edges, 0, 5e-9)


def test_frequency_fails_on_empty_window():
    with pytest.raises(ValueError):
        dco.frequency(clock(5e9, 0, 4e-9), 5e-9, 6e-9)


# Duty

def test_duty_of_known_clock_and_swapped_edges():
    rising = clock(4e9, 0, 5e-9)
    falling = rising + 0.3 / 4e9
    assert dco.duty(rising, falling, 0, 5e-9) == pytest.approx(0.30, abs=1e-9)
    assert dco.duty(falling, rising[1:], 0, 5e-9) == pytest.approx(0.70, abs=1e-9)


def test_duty_fails_on_missing_falling_edge():
    rising = clock(4e9, 0, 5e-9)
    falling = np.delete(rising + 0.1e-9, 5)
    with pytest.raises(ValueError, match="falling edges"):
        dco.duty(rising, falling, 0, 5e-9)


# Prescaler count

def test_divider_counts_each_modulus():
    ring = clock(10e9, 0, 10e-9, 0.5)
    by4 = ring[::4] + 20e-12
    by5 = ring[::5] + 20e-12
    assert dco.divider_errors(ring, by4, 4, 0, 10e-9) == 0
    assert dco.divider_errors(ring, by5, 5, 0, 10e-9) == 0
    assert dco.divider_errors(ring, by4, 5, 0, 10e-9) > 0
    assert dco.divider_errors(ring, by5, 4, 0, 10e-9) > 0


def test_divider_catches_one_long_period():
    ring = clock(10e9, 0, 10e-9, 0.5)
    picks = [0, 4, 8, 12, 17, 21, 25, 29, 33]
    assert dco.divider_errors(ring, ring[picks] + 20e-12, 4, 0, 10e-9) == 1


def test_divider_rejects_other_ratio_and_short_record():
    ring = clock(10e9, 0, 10e-9)
    with pytest.raises(ValueError):
        dco.divider_errors(ring, ring[::3], 3, 0, 10e-9)
    with pytest.raises(ValueError):
        dco.divider_errors(ring, ring[:8:4], 4, 0, 10e-9)


# Band overlap

def test_overlap_of_known_pair_in_both_orders():
    faster, slower = (1.0e9, 1.5e9), (0.8e9, 1.2e9)
    # intersection 0.2 GHz over the wider band, 0.5 GHz
    assert dco.overlap_pct([faster, slower]) == pytest.approx(40.0)
    assert dco.overlap_pct([slower, faster]) == pytest.approx(40.0)


def test_overlap_picks_least_pair_in_both_orders():
    bands = [(1.0e9, 1.5e9), (0.8e9, 1.2e9), (0.5e9, 0.9e9)]
    assert dco.overlap_pct(bands) == pytest.approx(25.0)
    assert dco.overlap_pct(bands[::-1]) == pytest.approx(25.0)


def test_overlap_of_gap_is_negative():
    assert dco.overlap_pct([(2.0e9, 3.0e9), (1.0e9, 1.5e9)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[], [(1e9, 2e9)], [(1e9, 2e9), (2e9, 1e9)], [(1e9, 2e9), (math.nan, 1e9)],
                                   [(1e9, 2e9, 3e9), (1e9, 2e9, 3e9)]])
def test_overlap_fails_on_garbled_bands(bands):
    with pytest.raises(ValueError):
        dco.overlap_pct(bands)


# Codes

def test_integral_bits():
    bits = dco.integral_bits(32 * 3 + 5)
    assert [bits[f"i_u{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert sum(bits[f"i_u{k}"] for k in range(31)) == 3
    assert [bits[f"i_b{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert all(dco.integral_bits(1023).values())
    assert not any(dco.integral_bits(0).values())
    for wrong in (-1, 1024, 2.5, "7"):
        with pytest.raises(ValueError):
            dco.integral_bits(wrong)


def test_proportional_bits_sign_and_magnitude():
    assert dco.proportional_bits(5) == {"p6": 0, "p5": 0, "p4": 0, "p3": 0, "p2": 1, "p1": 0, "p0": 1}
    assert dco.proportional_bits(-5) == {"p6": 1, "p5": 0, "p4": 0, "p3": 0, "p2": 1, "p1": 0, "p0": 1}
    with pytest.raises(ValueError):
        dco.proportional_bits(64)


# Waveforms to figures

def synthetic(windows, hz, vdd=0.7, duty=0.5):
    stop = dco._place(windows)
    time = np.arange(0, stop, 1e-12)
    held = np.asarray(hz)[np.searchsorted([w.start for w in windows], time, side="right") - 1]
    phase = 2 * np.pi * np.cumsum(held) * 1e-12
    ring1, ring2 = 0.2 * np.sin(phase) + 0.2, 0.2 * np.sin(phase - 2 * np.pi / 3) + 0.2
    cycle = (phase / (2 * np.pi)) % 1
    square = np.where(cycle < 0.5, vdd, 0.0)
    divided = np.where((phase / (2 * np.pi)) % 4 < 2, vdd, 0.0)
    buffered = np.where(cycle < duty, vdd, 0.0)
    ring3 = 0.2 * np.sin(phase - 4 * np.pi / 3) + 0.2
    return [(time, wave) for wave in (ring1, ring2, ring3, square, divided, buffered)]


def test_analyse_reads_each_window():
    windows = [dco.Window(15, 0, length=3e-9), dco.Window(0, 1023, length=3e-9)]
    results = dco.analyse(synthetic(windows, [2e9, 8e9], duty=0.45), windows, 0.7)
    assert results[0]["hz"] == pytest.approx(2e9, rel=2e-3)
    assert results[1]["hz"] == pytest.approx(8e9, rel=2e-3)
    assert results[1]["duty"] == pytest.approx(0.45, abs=0.01)
    assert results[1]["miscounts"] == 0


def test_analyse_fails_on_short_record():
    windows = [dco.Window(15, 0, length=3e-9), dco.Window(0, 1023, length=3e-9)]
    columns = [(time[:2000], wave[:2000]) for time, wave in synthetic(windows, [2e9, 8e9])]
    with pytest.raises(ValueError):
        dco.analyse(columns, windows, 0.7)


def fake_results(duties=(0.5, 0.5)):
    results = []
    for band in range(16):
        for code, hz in ((0, 1e9 * 1.1 ** -band), (1023, 1.5e9 * 1.1 ** -band)):
            results.append({"window": dco.Window(band, code), "hz": hz, "duty": 0.5, "miscounts": 0})
    for mc in (0, 1):
        results.append({"window": dco.Window(0, 1023, mc=mc), "hz": 1.5e9, "duty": duties[mc],
                        "miscounts": 0})
    return results


def test_summary_reads_corners_of_the_table():
    figures, _ = dco.summary(fake_results())
    assert figures["lowest_ghz"] == pytest.approx(1.1 ** -15)
    assert figures["highest_ghz"] == pytest.approx(1.5)
    assert figures["prescaler_errors"] == 0


def test_summary_worst_duty_in_both_orders():
    assert dco.summary(fake_results((0.47, 0.55)))[0]["duty_error_pct"] == pytest.approx(5.0)
    assert dco.summary(fake_results((0.55, 0.47)))[0]["duty_error_pct"] == pytest.approx(5.0)


def test_summary_fails_without_a_band_or_a_count():
    results = fake_results()
    with pytest.raises(ValueError):
        dco.summary([found for found in results if found["window"].band != 7])
    results[-1]["miscounts"] = None
    with pytest.raises(ValueError):
        dco.summary(results)


def test_ring_frequency_from_three_phases():
    period = 1 / 3e9
    phases = [clock(3e9, 0, 3e-9, k / 3) for k in range(3)]
    assert dco.ring_frequency(phases, 0.2e-9, 0.2e-9 + 1.7 * period) == pytest.approx(3e9, rel=1e-9)
    with pytest.raises(ValueError, match="missing or extra"):
        dco.ring_frequency([np.delete(phases[0], 3)] + phases[1:], 0, 3e-9)
    with pytest.raises(ValueError):
        dco.ring_frequency(phases[:1], 0, 3e-9)


def test_analyse_drops_repeated_time_points():
    windows = [dco.Window(15, 0, length=3e-9), dco.Window(0, 1023, length=3e-9)]
    columns = synthetic(windows, [2e9, 8e9])
    doubled = [(np.insert(time, 1000, time[1000]), np.insert(wave, 1000, wave[1000])) for time, wave in columns]
    assert dco.analyse(doubled, windows, 0.7)[0]["hz"] == pytest.approx(2e9, rel=2e-3)


# Setting search

def model_ring(band, code):
    return 9e9 * (1 + 0.4 * code / 1023) / (1 + 0.27 * band)


def test_find_setting_lands_on_target_near_mid_code(tmp_path):
    calls = []

    def measure(*settings):
        calls.append(settings)
        return [model_ring(band, code) for band, code in settings]

    band, code, hz = dco.find_setting(6e9, tmp_path, measure=measure)
    assert hz == pytest.approx(6e9, rel=0.002)
    assert model_ring(band, code) == hz
    position = (6e9 - model_ring(band, 0)) / (model_ring(band, 1023) - model_ring(band, 0))
    assert 0.2 < position < 0.8
    assert len(calls) <= 10


def test_find_setting_fails_outside_every_band(tmp_path):
    def measure(*settings):
        return [model_ring(band, code) for band, code in settings]

    with pytest.raises(ValueError, match="outside band"):
        dco.find_setting(20e9, tmp_path, measure=measure)
    with pytest.raises(ValueError, match="outside band"):
        dco.find_setting(1e9, tmp_path, measure=measure)


def test_duty_from_one_pulse_with_known_period():
    rising = clock(4e9, 0, 5e-9)
    falling = rising + 0.3 / 4e9
    start, stop = rising[3] - 10e-12, rising[3] + 1.2 / 4e9
    assert dco.duty(rising, falling, start, stop, 1 / 4e9) == pytest.approx(0.30, abs=1e-9)
    assert dco.duty(falling, rising, start, stop, 1 / 4e9) == pytest.approx(0.70, abs=1e-9)
    with pytest.raises(ValueError, match="no whole high pulse"):
        dco.duty(rising, falling, rising[3] + 0.1e-9, rising[3] + 0.2e-9, 1 / 4e9)
    with pytest.raises(ValueError, match="within a period"):
        dco.duty(rising, falling[::3], 0, 5e-9, 1 / 4e9)


def test_analyse_reads_the_ring_level():
    # three phases of a 0.2 V sine around 0.2 V: their mean is 0.2 V in every window
    windows = [dco.Window(15, 0, length=3e-9), dco.Window(0, 1023, length=3e-9)]
    results = dco.analyse(synthetic(windows, [2e9, 8e9]), windows, 0.7)
    for found in results:
        assert found["level"] == pytest.approx(0.2, abs=1e-3)


def test_mean_level_weights_uneven_steps():
    # 0 V for 1 ns in ten fine steps, then 1 V for 3 ns in one step: 0.75 V, not the samples' mean
    time = np.concatenate([np.linspace(0, 1e-9, 11), [1e-9 + 1e-15, 4e-9]])
    value = np.concatenate([np.zeros(11), [1.0, 1.0]])
    assert dco.mean_level(time, value, 0, 4e-9) == pytest.approx(0.75, abs=1e-3)
    assert dco.mean_level(time, -value, 0, 4e-9) == pytest.approx(-0.75, abs=1e-3)
    # a window with no samples in it gives nothing
    assert dco.mean_level(time, value, 5e-9, 6e-9) is None

