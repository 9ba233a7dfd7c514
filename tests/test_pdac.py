"""The proportional DAC read bit by bit, and the model's ring code by code."""

import numpy as np
import pytest

from hakea import model, pdac, response

SLOPE = -150e3
STEP = 6.9e-12


def readings(offsets, drift=2e3, rest=6e9):
    return list(pdac.SEQUENCE), [rest + offsets(code) + drift * window for window, code in enumerate(pdac.SEQUENCE)]


def weak_five(code):
    return SLOPE * (0.65 * code if abs(code) == 32 else code)


# Reading

def test_steps_take_out_a_linear_drift():
    found = pdac.steps(*readings(lambda code: SLOPE * code))
    assert set(found) == {code for code in pdac.SEQUENCE if code}
    for code, step in found.items():
        assert step == pytest.approx(SLOPE * code, rel=1e-9), code


def test_bits_and_weights_of_a_weak_top_bit():
    add, remove = pdac.bits(pdac.steps(*readings(weak_five)))
    assert add[5] == pytest.approx(0.65 * 32 * SLOPE, rel=1e-9)
    assert remove[0] == pytest.approx(-SLOPE, rel=1e-9)
    add_weights, remove_weights = pdac.weights(add, remove)
    assert add_weights == pytest.approx([1, 1, 1, 1, 1, 0.65], rel=1e-9)
    assert remove_weights == pytest.approx([1, 1, 1, 1, 1, 0.65], rel=1e-9)


def test_weights_keep_each_bank_in_either_order():
    binary = [SLOPE * (1 << bit) for bit in range(pdac.BITS)]
    doubled_low = [value * (2 if bit == 0 else 1) for bit, value in enumerate(binary)]
    first = pdac.weights(binary, doubled_low)
    second = pdac.weights(doubled_low, binary)
    assert first[0] == pytest.approx([1] * 6) and first[1][0] == pytest.approx(2)
    assert second[1] == pytest.approx([1] * 6) and second[0][0] == pytest.approx(2)


@pytest.mark.parametrize("change, message", [
    (lambda codes, hz: (codes[:-1], hz[:-1]), "not"),
    (lambda codes, hz: (codes[::-1], hz), "not"),
    (lambda codes, hz: (codes, hz[:3] + [float("nan")] + hz[4:]), "positive"),
    (lambda codes, hz: (codes, hz[:3] + [0.0] + hz[4:]), "positive"),
    (lambda codes, hz: (codes, hz[:-1]), "positive"),
])
def test_steps_refuse_a_garbled_sequence(change, message):
    with pytest.raises(pdac.ReadingError, match=message):
        pdac.steps(*change(*readings(lambda code: SLOPE * code)))


def test_bits_and_weights_refuse_what_is_missing():
    found = pdac.steps(*readings(lambda code: SLOPE * code))
    del found[-4]
    with pytest.raises(pdac.ReadingError, match="p = -4"):
        pdac.bits(found)
    with pytest.raises(pdac.ReadingError, match="does not move"):
        pdac.weights([1.0, 2.0, 4.0, 0.0, 16.0, 32.0], [1.0] * 6)
    with pytest.raises(pdac.ReadingError, match="finite"):
        pdac.weights([1.0] * 5, [1.0] * 6)


# The model's ring

def test_table_sums_the_bits_of_each_magnitude():
    add = [-1.0, -2.0, -4.0, -8.0, -16.0, -20.0]
    remove = [1.5, 3.0, 6.0, 12.0, 24.0, 48.0]
    table = model.proportional_table(add, remove)
    assert table.shape == (127,) and table[63] == 0
    assert table[63 + 31] == pytest.approx(-31.0)
    assert table[63 + 32] == pytest.approx(-20.0)
    assert table[63 + 63] == pytest.approx(-51.0)
    assert table[63 - 5] == pytest.approx(7.5)


def test_oscillator_runs_on_its_table():
    hz = np.full(model.CODES, 6e9)
    table = model.proportional_table([SLOPE * (1 << bit) * (0.65 if bit == 5 else 1) for bit in range(6)],
                                     [-SLOPE * (1 << bit) for bit in range(6)])
    ring = model.Oscillator(hz, SLOPE, SLOPE, table)
    assert ring.proportional_offset(32) == pytest.approx(0.65 * 32 * SLOPE)
    assert ring.proportional_offset(-0.5) == pytest.approx(0.5 * -SLOPE)
    assert ring.proportional_offset(70) == pytest.approx(table[-1] / 63 * 70)
    assert ring.small_signal_hz() == pytest.approx(SLOPE)
    assert ring.small_signal_hz(32) == pytest.approx(0.825 * SLOPE)
    linear = model.Oscillator(hz, SLOPE, 2 * SLOPE)
    assert linear.proportional_offset(10) == pytest.approx(10 * SLOPE)
    assert linear.proportional_offset(-10) == pytest.approx(-20 * SLOPE)
    with pytest.raises(ValueError, match="p = 0"):
        model.Oscillator(hz, SLOPE, SLOPE, table + 1.0)
    with pytest.raises(ValueError, match="127"):
        model.Oscillator(hz, SLOPE, SLOPE, table[:-1])


def test_held_run_reads_the_table_not_the_banks():
    hz = np.full(model.CODES, 6e9)
    table = model.proportional_table([SLOPE * (1 << bit) * (0.65 if bit == 5 else 1) for bit in range(6)],
                                     [-SLOPE * (1 << bit) for bit in range(6)])
    ring = model.Oscillator(hz, SLOPE, SLOPE, table)
    converter = model.Converter.uniform(STEP)
    logic = model.Logic(0, 0, 0)
    periods = []
    for p in (0, 32):
        found = model.run(ring, converter, logic, 24, 40, start_offset=0.0, hold=(512, p))
        periods.append(np.mean(np.diff(found.div[5:])))
    assert 24 / periods[1] - 24 / periods[0] == pytest.approx(0.65 * 32 * SLOPE, rel=0.01)


def test_trim_reads_a_weak_top_bit_and_the_loop_runs_hot():
    hz = 6e9 + 1.88e6 * (np.arange(model.CODES) - model.MID_CODE)
    table = model.proportional_table([-119e3 * (1 << bit) * (0.65 if bit == 5 else 1) for bit in range(6)],
                                     [119e3 * (1 << bit) * (0.65 if bit == 5 else 1) for bit in range(6)])
    ring = model.Oscillator(hz, -119e3, None, table)
    binary = response.trimmed_loop(model.Oscillator(hz, -119e3), model.Converter.uniform(STEP), 24, 2)
    weak = response.trimmed_loop(ring, model.Converter.uniform(STEP), 24, 2)
    assert binary.gain_ratio == pytest.approx(1.0, abs=0.06)
    # the trim ends on p = +-63, where the DAC gives 51.8 codes' worth of the small-signal gain
    assert weak.trim.steps[0] == 63
    assert ring.small_signal_hz(63) / ring.small_signal_hz() == pytest.approx(51.8 / 63)
    assert weak.gain_ratio == pytest.approx(63 / 51.8, rel=0.06)
    assert weak.bandwidth_hz > 1.1 * binary.bandwidth_hz


# Bands read at +-32 alone, and their bits' shape from the bands read bit by bit

def test_short_steps_known_answer():
    drift = 2e3
    hz = [6e9 + SLOPE * code + drift * window for window, code in enumerate(pdac.SHORT)]
    found = pdac.steps(pdac.SHORT, hz)
    assert set(found) == {32, -32}
    # the step from -32 to +32 is free of the drift; each step alone carries two windows of it
    assert (found[32] - found[-32]) / 64 == pytest.approx(SLOPE, rel=1e-12)
    assert found[32] == pytest.approx(32 * SLOPE + 2 * drift, rel=1e-12)
    with pytest.raises(pdac.ReadingError, match="not"):
        pdac.steps(pdac.SHORT[:-1], hz[:-1])
    with pytest.raises(pdac.ReadingError, match="positive"):
        pdac.steps(pdac.SHORT, hz[:2] + [float("nan"), hz[3]])


def test_shape_is_each_bit_over_bit_five():
    add, remove = pdac.bits(pdac.steps(*readings(weak_five)))
    add_shape, remove_shape = pdac.shape(add, remove)
    assert add_shape == pytest.approx([(1 << bit) / (0.65 * 32) for bit in range(5)] + [1], rel=1e-9)
    assert remove_shape == pytest.approx([(1 << bit) / (0.65 * 32) for bit in range(5)] + [1], rel=1e-9)
    with pytest.raises(pdac.ReadingError, match="bit 5"):
        pdac.shape(add[:5] + [0.0], remove)
    with pytest.raises(pdac.ReadingError, match="finite"):
        pdac.shape(add[:5], remove)


def test_between_straight_and_held_in_both_orders():
    low = ([0.1] * 6, [0.2] * 6)
    high = ([0.3] * 6, [0.6] * 6)
    for shapes in ({2: low, 10: high}, {10: high, 2: low}):
        assert pdac.between(6, shapes) == [pytest.approx([0.2] * 6), pytest.approx([0.4] * 6)]
        assert pdac.between(3, shapes)[1] == pytest.approx([0.25] * 6)
        assert pdac.between(0, shapes) == [pytest.approx(low[0]), pytest.approx(low[1])]
        assert pdac.between(15, shapes) == [pytest.approx(high[0]), pytest.approx(high[1])]
    with pytest.raises(pdac.ReadingError, match="two bands"):
        pdac.between(6, {2: low})


def test_scaled_takes_each_bank_from_its_own_step():
    bit_shape = ([(1 << bit) / 32 for bit in range(6)], [(1 << bit) / 16 for bit in range(6)])
    add, remove = pdac.scaled(bit_shape, {32: -3.2e6, -32: 1.6e6})
    assert add == pytest.approx([-1e5 * (1 << bit) for bit in range(6)])
    assert remove == pytest.approx([1e5 * (1 << bit) for bit in range(6)])
    with pytest.raises(pdac.ReadingError, match="no step"):
        pdac.scaled(bit_shape, {32: -3.2e6})
