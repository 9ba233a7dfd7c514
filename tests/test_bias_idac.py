import math

import numpy as np
import pytest

from hakea import bias, idac, spice


# bias settling

def exponential(final=0.42, start_error=-0.1, tau=30e-9, stop=400e-9, points=4001):
    time = np.linspace(0, stop, points)
    return time, final + start_error * np.exp(-time / tau)


def test_settle_time_of_exponential():
    time, value = exponential()
    expected = 30e-9 * math.log(0.1 / 1e-3)
    assert bias.settle_time(time, value, 0.42, 1e-3, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_from_start():
    time, value = exponential()
    expected = 30e-9 * math.log(0.1 / 1e-3) - 9e-9
    assert bias.settle_time(time, value, 0.42, 1e-3, 9e-9) == pytest.approx(expected, rel=1e-3)


def test_settle_time_either_sign():
    time, rising = exponential(start_error=-0.1)
    _, falling = exponential(start_error=0.1)
    low = bias.settle_time(time, rising, 0.42, 1e-3, 0.0)
    high = bias.settle_time(time, falling, 0.42, 1e-3, 0.0)
    assert low == pytest.approx(high, rel=1e-6)


def test_settle_time_takes_the_last_exit():
    # enters the band, then a step at 200 ns leaves it for a 2 mV tail
    time, value = exponential(tau=10e-9)
    value = value + np.where(time > 200e-9, 2e-3 * np.exp(-(time - 200e-9) / 50e-9), 0.0)
    expected = 200e-9 + 50e-9 * math.log(2.0)
    assert bias.settle_time(time, value, 0.42, 1e-3, 0.0) == pytest.approx(expected, rel=2e-3)


def test_settle_time_fails_when_never_settled():
    time, value = exponential(tau=300e-9)
    with pytest.raises(bias.MeasurementError):
        bias.settle_time(time, value, 0.42, 1e-3, 0.0)


def test_settle_time_already_settled():
    time = np.linspace(0, 1e-6, 101)
    assert bias.settle_time(time, np.full(101, 0.42), 0.42, 1e-3, 1e-7) == 0.0


@pytest.mark.parametrize("band", [0.0, -1e-3])
def test_settle_time_needs_a_band(band):
    time, value = exponential()
    with pytest.raises(bias.MeasurementError):
        bias.settle_time(time, value, 0.42, band, 0.0)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "mismatch"])
def test_garbled_waveform_fails(garble):
    time, value = exponential()
    if garble == "nan":
        value[10] = np.nan
    elif garble == "short":
        time, value = time[:1], value[:1]
    elif garble == "backwards":
        time[20] = time[5]
    else:
        value = value[:-1]
    with pytest.raises(bias.MeasurementError):
        bias.settle_time(time, value, 0.42, 1e-3, 0.0)
    with pytest.raises(bias.MeasurementError):
        bias.window_mean(time, value, 0.0, 1e-7)


def test_window_mean_of_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert bias.window_mean(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)


def test_window_mean_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(bias.MeasurementError):
        bias.window_mean(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(bias.MeasurementError):
        bias.window_mean(time, time, 0.5e-6, 0.4e-6)


@pytest.mark.parametrize("size", [3e-3, -3e-3])
def test_step_sign_and_size(size):
    time = np.linspace(0, 100e-9, 10001)
    value = 0.42 + np.where(time > 50e-9, size, 0.0)
    assert bias.step(time, value, 50e-9, 1e-9, 1e-9, 5e-9) == pytest.approx(size, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_tail_known_answer(sign):
    time = np.linspace(400e-9, 800e-9, 81)
    value = 0.425 + sign * 2e-3 * np.exp(-(time - 400e-9) / 1.2e-6)
    amplitude, tau = bias.exponential_tail(time, value, 0.425, 400e-9, 800e-9)
    assert amplitude == pytest.approx(sign * 2e-3, rel=1e-6)
    assert tau == pytest.approx(1.2e-6, rel=1e-6)
    assert bias.entry_time(amplitude, tau, 1e-3) == pytest.approx(1.2e-6 * math.log(2.0), rel=1e-6)


def test_exponential_tail_rejects_bad_tails():
    time = np.linspace(0, 400e-9, 81)
    growing = 0.425 - 1e-3 * np.exp(time / 1e-6)
    with pytest.raises(bias.MeasurementError):
        bias.exponential_tail(time, growing, 0.425, 0.0, 400e-9)
    crossing = 0.425 + 1e-3 * np.cos(time / 100e-9)
    with pytest.raises(bias.MeasurementError):
        bias.exponential_tail(time, crossing, 0.425, 0.0, 400e-9)
    # a tail that settles somewhere other than the given final value is not one exponential
    offset = 0.424 - 2e-3 * np.exp(-time / 100e-9)
    with pytest.raises(bias.MeasurementError):
        bias.exponential_tail(time, offset, 0.425, 0.0, 400e-9)
    with pytest.raises(bias.MeasurementError):
        bias.exponential_tail(time[:5], growing[:5], 0.425, 0.0, 400e-9)


def test_entry_time_inside_band_is_zero():
    assert bias.entry_time(0.5e-3, 1e-6, 1e-3) == 0.0
    with pytest.raises(bias.MeasurementError):
        bias.entry_time(2e-3, -1e-6, 1e-3)


def test_slope_known_answer():
    x = np.array([0.423, 0.424, 0.425])
    assert bias.slope(x, 2.0 * x + 1.0) == pytest.approx(2.0)
    assert bias.slope(x, -3.0 * x) == pytest.approx(-3.0)
    with pytest.raises(bias.MeasurementError):
        bias.slope(x[:2], x[:2])
    with pytest.raises(bias.MeasurementError):
        bias.slope(np.full(3, 0.4), x)


def test_relative_error_pct():
    assert bias.relative_error_pct(0.99, 1.0) == pytest.approx(-1.0)
    assert bias.relative_error_pct(1.02, 1.0) == pytest.approx(2.0)
    with pytest.raises(bias.MeasurementError):
        bias.relative_error_pct(1.0, 0.0)


# operating point deck

DIVIDER = """* divider operating point
v1 top 0 0.7
r1 top mid 1k
r2 mid 0 3k
.save {saved}
.control
op
let drive = v(top) - v(mid)
print drive > drive.values
.endc
.end
"""


def test_operating_point_reads_its_saved_nodes(tmp_path, ngspice_tools):
    spice.run(DIVIDER.format(saved="v(top) v(mid)"), tmp_path, "op", minutes=1)
    found = spice.values((tmp_path / "drive.values").read_text())
    assert found["drive"] == pytest.approx(0.175, rel=1e-6)


def test_operating_point_reading_an_unsaved_node_fails(tmp_path, ngspice_tools):
    with pytest.raises(spice.SimulationError, match="no such vector|invalid"):
        spice.run(DIVIDER.format(saved="v(top)"), tmp_path, "op", minutes=1)


# idac statics

def linear(lsb=0.6e-6, base=1.2e-3, codes=range(1024)):
    return {code: base + lsb * code for code in codes}


def test_lsb_of_linear_dac():
    assert idac.lsb(linear()) == pytest.approx(0.6e-6)


def test_lsb_needs_both_ends():
    currents = linear()
    del currents[1023]
    with pytest.raises(idac.MeasurementError):
        idac.lsb(currents)


def test_lsb_of_falling_dac_fails():
    falling = {code: 1e-3 - 1e-7 * code for code in (0, 1023)}
    with pytest.raises(idac.MeasurementError):
        idac.lsb(falling)


def test_lsb_garbled_current_fails():
    currents = linear()
    currents[0] = float("nan")
    with pytest.raises(idac.MeasurementError):
        idac.lsb(currents)


def test_steps_in_lsb():
    currents = linear()
    currents[32] += 1.2e-6  # carry two LSBs too big
    found = idac.steps(currents, [(0, 1), (31, 32), (32, 33)], 0.6e-6)
    assert found[(0, 1)] == pytest.approx(1.0)
    assert found[(31, 32)] == pytest.approx(3.0)
    assert found[(32, 33)] == pytest.approx(-1.0)


def test_steps_reject_bad_pairs_and_unit():
    currents = linear()
    with pytest.raises(idac.MeasurementError):
        idac.steps(currents, [(5, 4)], 0.6e-6)
    with pytest.raises(idac.MeasurementError):
        idac.steps(currents, [(0, 1)], 0.0)
    with pytest.raises(idac.MeasurementError):
        idac.steps({0: 1.0}, [(0, 1)], 0.6e-6)


def test_carries():
    pairs = [(0, 1), (1, 2), (15, 16), (31, 32), (1022, 1023)]
    assert idac.carries(pairs) == [(1, 2), (15, 16), (31, 32)]


def test_spread_known_answer():
    mean, sigma = idac.spread([1.0, 3.0, -1.0, 1.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt(8 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0]]])
def test_spread_garbled_fails(values):
    with pytest.raises(idac.MeasurementError):
        idac.spread(values)


def test_carry_low_both_orders():
    first = {(15, 16): (1.0, 0.5), (31, 32): (1.0, 1.0)}
    second = {(15, 16): (1.0, 1.0), (31, 32): (1.0, 0.5)}
    pairs = [(15, 16), (31, 32)]
    assert idac.carry_low(first, pairs) == ((1.0 - 3.0), (31, 32))
    assert idac.carry_low(second, pairs) == ((1.0 - 3.0), (15, 16))


def test_carry_low_sign():
    low, _ = idac.carry_low({(31, 32): (2.0, 0.5)}, [(31, 32)])
    assert low == pytest.approx(0.5)
    low, _ = idac.carry_low({(31, 32): (0.5, 0.5)}, [(31, 32)])
    assert low == pytest.approx(-1.0)
    with pytest.raises(idac.MeasurementError):
        idac.carry_low({}, [])


def test_unit_steps_known_answer():
    statistics = {(0, 1): (1.0, 0.1), (31, 32): (0.9, 0.05), (511, 512): (1.1, 0.02)}
    low, low_pair, high, high_pair = idac.unit_steps(statistics)
    assert low == pytest.approx(0.7)
    assert low_pair == (0, 1)
    assert high == pytest.approx(1.3)
    assert high_pair == (0, 1)


def test_unit_steps_both_orders():
    first = {(0, 1): (1.0, 0.05), (31, 32): (0.8, 0.1)}
    second = {(31, 32): (1.0, 0.05), (0, 1): (0.8, 0.1)}
    assert idac.unit_steps(first) == (pytest.approx(0.5), (31, 32), pytest.approx(1.15), (0, 1))
    assert idac.unit_steps(second) == (pytest.approx(0.5), (0, 1), pytest.approx(1.15), (31, 32))
    # a carry that is large but tight against a unit step that is loose
    found = idac.unit_steps({(31, 32): (2.0, 0.01), (0, 1): (1.0, 0.4)})
    assert found == (pytest.approx(-0.2), (0, 1), pytest.approx(2.2, abs=1e-3), (0, 1))


def test_unit_steps_negative_step():
    low, _, high, _ = idac.unit_steps({(31, 32): (-1.0, 0.5)})
    assert low == pytest.approx(-2.5)
    assert high == pytest.approx(0.5)


@pytest.mark.parametrize("statistics", [{}, {(0, 1): (float("nan"), 0.1)}, {(0, 1): (1.0, float("inf"))},
                                        {(0, 1): (1.0, -0.1)}])
def test_unit_steps_garbled_fails(statistics):
    with pytest.raises(idac.MeasurementError):
        idac.unit_steps(statistics)


def test_worst_step_error_both_orders():
    assert idac.worst_step_error({(0, 1): 1.2, (31, 32): 0.5}) == (pytest.approx(-0.5), (31, 32))
    assert idac.worst_step_error({(0, 1): 0.5, (31, 32): 1.2}) == (pytest.approx(-0.5), (0, 1))
    assert idac.worst_step_error({(0, 1): 1.6, (31, 32): 0.9}) == (pytest.approx(0.6), (0, 1))
    with pytest.raises(idac.MeasurementError):
        idac.worst_step_error({})


def test_figures_of_dac_with_one_bad_carry():
    nominal = linear()
    # each draw moves the unary cell at 32 by +-2 LSBs
    draws = []
    for shift in (2.0, -2.0, 2.0, -2.0):
        currents = linear()
        for code in range(32, 1024):
            currents[code] += shift * 0.6e-6
        draws.append(currents)
    pairs = [(0, 1), (15, 16), (31, 32), (511, 512)]
    found, statistics, (low_pair, error_pair, error) = idac.figures(nominal, draws, pairs)
    assert found["lsb_ua"] == pytest.approx(0.6)
    assert found["step_31_32_mean_lsb"] == pytest.approx(1.0)
    assert found["step_31_32_sigma_lsb"] == pytest.approx(math.sqrt(16 / 3))
    assert found["step_15_16_sigma_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["carry_low_3sigma_lsb"] == pytest.approx(1.0 - 3 * math.sqrt(16 / 3))
    assert found["nominal_lsb_step_low_3sigma"] == pytest.approx(1.0 - 3 * math.sqrt(16 / 3))
    assert found["nominal_lsb_step_high_3sigma"] == pytest.approx(1.0 + 3 * math.sqrt(16 / 3))
    # in each draw's own LSB: 3 cells over 1025/1023 of a cell, and -1 cell over 1021/1023
    up, down = 3 * 1023 / 1025, -1023 / 1021
    mean, sigma = (up + down) / 2, abs(up - down) / 2 * math.sqrt(4 / 3)
    assert found["unit_step_low_3sigma_lsb"] == pytest.approx(mean - 3 * sigma)
    assert found["unit_step_high_3sigma_lsb"] == pytest.approx(mean + 3 * sigma)
    assert low_pair == (31, 32)
    assert found["nominal_worst_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_own_statistics_leave_out_the_shared_gain():
    pairs = [(0, 1), (31, 32)]
    draws = []
    for scale in (0.8, 1.3):
        currents = linear(lsb=0.6e-6 * scale)
        for code in range(32, 1024):
            currents[code] += 2 * 0.6e-6 * scale  # a carry three cells tall
        draws.append(currents)
    statistics = idac.own_statistics(draws, pairs)
    # the range is two cells longer, so the own LSB is 1025/1023 of a cell
    assert statistics[(0, 1)][0] == pytest.approx(1023 / 1025)
    assert statistics[(31, 32)][0] == pytest.approx(3 * 1023 / 1025)
    assert statistics[(31, 32)][1] == pytest.approx(0.0, abs=1e-9)
    mean, sigma = idac.gain_spread(linear(), draws)
    assert mean == pytest.approx(1.05 * 1025 / 1023)
    assert sigma == pytest.approx(0.5 / math.sqrt(2) * 1025 / 1023)


def test_own_statistics_garbled_fails():
    broken = linear()
    broken[1023] = float("nan")
    with pytest.raises(idac.MeasurementError):
        idac.own_statistics([linear(), broken], [(0, 1)])
    with pytest.raises(idac.MeasurementError):
        idac.gain_spread(linear(), [linear()])


def test_figures_need_the_named_carries():
    with pytest.raises(idac.MeasurementError):
        idac.figures(linear(), [linear(), linear()], [(0, 1), (1, 2), (1022, 1023)])


def test_worse_both_orders():
    low = {"lsb_ua": 0.76, "step_31_32_mean_lsb": 4.0, "step_31_32_sigma_lsb": 5.0,
           "carry_low_3sigma_lsb": -11.0, "unit_step_low_3sigma_lsb": 0.8,
           "unit_step_high_3sigma_lsb": 1.1, "nominal_worst_step_error_lsb": 3.4,
           "nominal_lsb_step_low_3sigma": 0.3, "nominal_lsb_step_high_3sigma": 1.9}
    high = {"lsb_ua": 0.79, "step_31_32_mean_lsb": -3.5, "step_31_32_sigma_lsb": 5.5,
            "carry_low_3sigma_lsb": -10.0, "unit_step_low_3sigma_lsb": 0.9,
            "unit_step_high_3sigma_lsb": 1.2, "nominal_worst_step_error_lsb": 3.0,
            "nominal_lsb_step_low_3sigma": 0.4, "nominal_lsb_step_high_3sigma": 1.7}
    expected = {"lsb_ua": 0.76, "step_31_32_mean_lsb": -3.5, "step_31_32_sigma_lsb": 5.5,
                "carry_low_3sigma_lsb": -11.0, "unit_step_low_3sigma_lsb": 0.8,
                "unit_step_high_3sigma_lsb": 1.2, "nominal_worst_step_error_lsb": 3.4,
                "nominal_lsb_step_low_3sigma": 0.3, "nominal_lsb_step_high_3sigma": 1.9}
    assert idac.worse(low, high) == expected
    assert idac.worse(high, low) == expected
    with pytest.raises(idac.MeasurementError):
        idac.worse(low, {"lsb_ua": 0.7})
