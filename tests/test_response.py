"""The trimmed loop at every N: worst picks, the linear cross-check and the MSB change."""

import numpy as np
import pytest

from hakea import model, response

STEP = 6.9e-12


def ring(per_code=1.88e6, proportional=-119e3):
    return model.Oscillator.linear(6e9, per_code, proportional)


def loop(ratio, bandwidth, peaking, linear=4e6):
    return response.Trimmed(ratio, 2, 512.0, None, bandwidth, peaking, linear, 1.2, 1.0)


def test_trimmed_loop_matches_the_linear_loop():
    found = response.trimmed_loop(ring(), model.Converter.uniform(STEP), 24, 2)
    assert found.trim.g_p == pytest.approx(119e3 / 6e9 * 4e-9 / STEP, rel=0.02)
    assert found.linear_bandwidth_hz == pytest.approx(3.93e6, rel=0.02)
    assert found.bandwidth_hz == pytest.approx(found.linear_bandwidth_hz, rel=0.08)
    assert found.peaking_db < found.linear_peaking_db + 0.5


def test_worst_picks_each_end_in_either_order():
    first, second = loop(12, 3.2e6, 0.6), loop(24, 4.6e6, 1.9)
    for order in ([first, second], [second, first]):
        low, high, peak = response.worst(order)
        assert (low.ratio, high.ratio, peak.ratio) == (12, 24, 24)
    low, high, peak = response.worst([loop(12, 3.2e6, 1.9), loop(24, 4.6e6, 0.6)])
    assert peak.ratio == 12


def test_worst_refuses_nothing_or_a_garbled_figure():
    with pytest.raises(ValueError):
        response.worst([])
    with pytest.raises(ValueError):
        response.worst([loop(12, float("nan"), 0.6)])


def test_linear_gap_is_the_largest_distance():
    assert response.linear_gap_pct([loop(12, 4.4e6, 0.6), loop(13, 3.8e6, 0.6)]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        response.linear_gap_pct([])


def test_carry_error_moves_every_code_above_the_boundary():
    base = ring()
    moved = response.with_carry_error(base, 512, -3.0)
    assert np.allclose(moved.hz[:512], base.hz[:512])
    assert np.allclose(moved.hz[512:] - base.hz[512:], -3 * 1.88e6)
    with pytest.raises(ValueError):
        response.with_carry_error(base, 8, 1.0)


def test_an_msb_change_is_held_or_lost_by_its_error():
    converter = model.Converter.uniform(STEP)
    trim = model.trim(ring(), converter, 24)
    clean, _ = response.msb_crossing(ring(), converter, 24, trim, 512, 0.0)
    assert clean <= 2
    for error in (45.0, -45.0):
        lost, _ = response.msb_crossing(ring(), converter, 24, trim, 512, error)
        assert lost == 8


def test_an_msb_change_far_from_the_lock_word_starts_locked():
    # 6 GHz at code 500, the carry at 512: the run starts 10.5 codes above the lock word
    offset = model.Oscillator.linear(6e9, 1.88e6, -119e3, centre_code=500)
    converter = model.Converter.uniform(STEP)
    trim = model.trim(offset, converter, 24)
    clean, _ = response.msb_crossing(offset, converter, 24, trim, 512, 0.0)
    assert clean <= 2
