"""Proportional DAC bit weights, carries and large-step gains from single-code readings."""

import math

import numpy as np
import pytest

from hakea import dco, proportional

REST = 6.0e9
ORDER = (1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 31, -31, 32, -32, 63, -63)


def dac(add=-150e3, remove=-150e3, add_bits=None, remove_bits=None):
    """A made-up DAC: Hz at each signed code, each bank's bits at their given weights."""
    def bank(code, gain, bits):
        weights = bits or [1.0] * proportional.BITS
        return gain * sum(weights[bit] * (1 << bit) for bit in range(proportional.BITS) if code >> bit & 1)

    return lambda code: REST + (bank(code, add, add_bits) if code >= 0 else -bank(-code, remove, remove_bits))


def readings(hz, order=ORDER, drift=0.0):
    """The bench's order: p = 0 before and after every code, the ring drifting `drift` Hz a window."""
    rows, time = [(0, REST)], 1
    for code in order:
        rows += [(code, hz(code) + drift * time), (0, REST + drift * (time + 1))]
        time += 2
    return rows


def result(hz, **options):
    return proportional.figures(proportional.steps(readings(hz, **options)))


def test_binary_dac_weighs_exactly_one_even_while_drifting():
    found = result(dac(), drift=2e3)
    for bank in ("add", "remove"):
        assert found[bank]["hz_per_code"] == pytest.approx(-150e3, rel=1e-9)
        assert found[bank]["weights"] == pytest.approx([1.0] * 6, rel=1e-9)
        assert found[bank]["carry_lsb"] == pytest.approx(1.0, rel=1e-9)
        assert found[bank]["large"] == pytest.approx({32: 1.0, 63: 1.0}, rel=1e-9)


def test_weak_top_bit_reads_its_weight_and_a_backwards_carry():
    weights = [1, 1, 1, 1, 1, 0.65]
    found = result(dac(add_bits=weights))
    add, remove = found["add"], found["remove"]
    assert add["weights"] == pytest.approx(weights, rel=1e-9)
    # 32 codes at 0.65 give 20.8 LSB against 31 at the code below
    assert add["carry_lsb"] == pytest.approx(20.8 - 31, rel=1e-9)
    assert add["large"][32] == pytest.approx(0.65, rel=1e-9)
    assert add["large"][63] == pytest.approx((31 + 20.8) / 63, rel=1e-9)
    assert remove["weights"] == pytest.approx([1.0] * 6, rel=1e-9)
    assert remove["carry_lsb"] == pytest.approx(1.0, rel=1e-9)


def test_weak_top_bit_in_the_remove_bank():
    found = result(dac(remove_bits=[1, 1, 1, 1, 1, 0.65]))
    assert found["remove"]["weights"][5] == pytest.approx(0.65, rel=1e-9)
    assert found["remove"]["carry_lsb"] == pytest.approx(-10.2, rel=1e-9)
    assert found["add"]["carry_lsb"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("add, remove", [(-120e3, -200e3), (-200e3, -120e3)])
def test_unequal_banks_in_either_order(add, remove):
    found = result(dac(add=add, remove=remove))
    assert found["add"]["hz_per_code"] == pytest.approx(add, rel=1e-9)
    assert found["remove"]["hz_per_code"] == pytest.approx(remove, rel=1e-9)
    for bank in ("add", "remove"):
        assert found[bank]["weights"] == pytest.approx([1.0] * 6, rel=1e-9)
        assert found[bank]["large"][63] == pytest.approx(1.0, rel=1e-9)


def test_a_dac_turned_round_keeps_its_sign():
    found = result(dac(add=150e3, remove=150e3))
    assert found["add"]["hz_per_code"] == pytest.approx(150e3, rel=1e-9)
    assert found["add"]["weights"] == pytest.approx([1.0] * 6, rel=1e-9)


def test_lines_name_every_figure_and_the_worst():
    rows = dict(proportional.lines(result(dac(add_bits=[1, 1, 1, 1, 1, 0.65]))))
    assert rows["add_khz_per_code"] == pytest.approx(-150.0, rel=1e-9)
    assert rows["remove_weight_bit5"] == pytest.approx(1.0, rel=1e-9)
    assert rows["add_ratio_32"] == pytest.approx(0.65, rel=1e-9)
    assert rows["worst_weight_error_pct"] == pytest.approx(35.0, rel=1e-9)
    assert rows["least_carry_lsb"] == pytest.approx(-10.2, rel=1e-9)
    assert all(math.isfinite(value) for value in rows.values())


def swap(rows, index, value):
    return rows[:index] + [(rows[index][0], value)] + rows[index + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda rows: swap(rows, 3, float("nan")), "read nan"),
    (lambda rows: swap(rows, 4, 0.0), "read 0.0"),
    (lambda rows: swap(rows, 5, -6e9), "read -6"),
    (lambda rows: swap(rows, 5, None), "read None"),
    (lambda rows: rows[:-1], "p -63 is not read between"),
    (lambda rows: rows[:3] + rows[5:], "no reading at p -1"),
    (lambda rows: rows[:-2], "no reading at p -63"),
    (lambda rows: rows + [(8, REST), (0, REST)], "p 8 was read twice"),
    (lambda rows: rows[:2] + rows[3:], "p 1 is not read between"),
])
def test_missing_or_garbled_readings_fail(change, message):
    with pytest.raises(proportional.MeasurementError, match=message):
        proportional.figures(proportional.steps(change(readings(dac()))))


def test_small_codes_that_do_not_move_fail():
    with pytest.raises(proportional.MeasurementError, match="add bank"):
        proportional.figures(proportional.steps(readings(dac(add=0.0))))


# Tapered ring reading

def ring(period, start=0.0, stop=20e-9, wander=0.0, wander_hz=300e6):
    """Three phases of a ring whose period wanders sinusoidally by `wander` seconds."""
    phases = []
    for phase in range(3):
        time, edges = start + phase * period / 3, []
        while time < stop:
            edges.append(time)
            time += period + wander * np.sin(2 * np.pi * wander_hz * time)
        phases.append(np.array(edges))
    return phases


def test_tapered_frequency_of_a_steady_ring():
    assert dco.tapered_frequency(ring(1 / 5.9e9), 1e-9, 10e-9) == pytest.approx(5.9e9, rel=1e-12)


def test_tapered_frequency_fades_a_wandering_period():
    period = 1 / 5.9e9
    phases = ring(period, wander=4e-15)
    tapered = [dco.tapered_frequency(phases, start, start + 9e-9) * period - 1 for start in np.arange(1e-9, 8e-9, 0.7e-9)]
    plain = [dco.ring_frequency(phases, start, start + 9e-9) * period - 1 for start in np.arange(1e-9, 8e-9, 0.7e-9)]
    # 4 fs is 24 ppm of the period
    assert max(map(abs, tapered)) < 0.4e-6
    assert max(map(abs, plain)) > 1.5 * max(map(abs, tapered))


def test_tapered_frequency_refuses_a_missing_edge_or_a_short_window():
    phases = ring(1 / 5.9e9)
    with pytest.raises(ValueError, match="missing or extra edge"):
        dco.tapered_frequency([np.delete(phases[0], 20)] + phases[1:], 1e-9, 10e-9)
    with pytest.raises(ValueError, match="edges between"):
        dco.tapered_frequency(phases, 1e-9, 1.2e-9)
    with pytest.raises(ValueError, match="two phases"):
        dco.tapered_frequency(phases[:1], 1e-9, 10e-9)
