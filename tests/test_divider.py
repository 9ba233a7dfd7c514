import numpy as np
import pytest

from hakea import divider, spice

VDD = 0.7
PERIOD = 1 / 6e9


def clock(cycles, duty=0.5, rise=10e-12, fall=10e-12, period=PERIOD, seed=3):
    """Trapezoid clock 0..VDD on an uneven time grid; rise and fall are 0-100% times."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        start = (k + 0.25) * period
        corners_t += [start, start + rise, start + duty * period, start + duty * period + fall]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append((cycles + 1) * period)
    corners_v.append(0.0)
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.2e-12, 1.0e-12, int(corners_t[-1] / 0.6e-12) + 10))
    time = time[time < corners_t[-1]]
    return time, np.interp(time, corners_t, corners_v)


# duty

@pytest.mark.parametrize("duty", [0.4, 0.6, 0.25])
def test_duty_known(duty):
    time, value = clock(20, duty=duty)
    assert divider.duty_pct(time, value, VDD / 2, 0.1) == pytest.approx(100 * duty, abs=0.2)


def test_duty_unequal_edges_shift_midpoint():
    # a slower fall keeps the signal above VDD/2 for half the extra fall time
    time, value = clock(20, duty=0.5, rise=10e-12, fall=30e-12)
    expected = 100 * (0.5 * PERIOD + 10e-12) / PERIOD
    assert divider.duty_pct(time, value, VDD / 2, 0.1) == pytest.approx(expected, abs=0.2)


def test_duty_missing_edge_fails():
    time, value = clock(12)
    value = value.copy()
    value[(time > 5.5 * PERIOD) & (time < 6.5 * PERIOD)] = VDD
    with pytest.raises(ValueError, match="missing or extra"):
        divider.duty_pct(time, value, VDD / 2, 0.1)


def test_duty_glitch_fails():
    # a dip inside the high time gives two falls in one cycle
    time, value = clock(12)
    value = value.copy()
    value[(time > 5.4 * PERIOD) & (time < 5.45 * PERIOD)] = 0.0
    with pytest.raises(ValueError, match="missing or extra|falling edges"):
        divider.duty_pct(time, value, VDD / 2, 0.1)


def test_duty_too_few_edges_fails():
    time, value = clock(2)
    with pytest.raises(ValueError, match="rising edges"):
        divider.duty_pct(time, value, VDD / 2, 0.1)


@pytest.mark.parametrize("bad", ["nan", "length", "short"])
def test_duty_garbled_input_fails(bad):
    time, value = clock(10)
    if bad == "nan":
        value = value.copy()
        value[50] = np.nan
    elif bad == "length":
        value = value[:-1]
    else:
        time, value = time[:1], value[:1]
    with pytest.raises(ValueError):
        divider.duty_pct(time, value, VDD / 2, 0.1)


# edge rate

def test_transitions_rise_and_fall_apart():
    time, value = clock(10, rise=10e-12, fall=25e-12)
    rise = divider.transitions(time, value, 0.2 * VDD, 0.8 * VDD, "rising")
    fall = divider.transitions(time, value, 0.2 * VDD, 0.8 * VDD, "falling")
    assert rise == pytest.approx(np.full(rise.size, 6e-12), abs=0.3e-12)
    assert fall == pytest.approx(np.full(fall.size, 15e-12), abs=0.3e-12)
    assert rise.size >= 9 and fall.size >= 9


def test_transitions_levels_in_wrong_order_fail():
    time, value = clock(10)
    with pytest.raises(ValueError):
        divider.transitions(time, value, 0.8 * VDD, 0.2 * VDD, "rising")


def test_transitions_garbled_input_fails():
    time, value = clock(10)
    value = value.copy()
    value[100] = np.inf
    with pytest.raises(ValueError):
        divider.transitions(time, value, 0.2 * VDD, 0.8 * VDD, "rising")
    with pytest.raises(ValueError):
        divider.transitions(time[:-3], value, 0.2 * VDD, 0.8 * VDD, "rising")


def test_transitions_flat_signal_fails():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ValueError, match="no rising edge"):
        divider.transitions(time, np.full(time.size, 0.3), 0.2 * VDD, 0.8 * VDD, "rising")


# edge counts

def test_counts_between_known():
    edges = np.arange(100) * 1.0
    assert list(divider.counts_between(edges, [0.5, 12.5, 25.5, 49.5])) == [12, 13, 24]


def test_counts_between_bad_input_fails():
    edges = np.arange(10) * 1.0
    with pytest.raises(ValueError):
        divider.counts_between(edges, [3.5])
    with pytest.raises(ValueError):
        divider.counts_between(edges, [5.5, 2.5])


def test_divides_by():
    edges = np.arange(200) * 1.0
    assert divider.divides_by(edges, np.arange(0.5, 100, 4), 4)
    assert not divider.divides_by(edges, np.arange(0.5, 100, 4), 5)
    assert not divider.divides_by(edges, np.arange(0.5, 100, 5), 4)
    # one short interval among right ones
    marks = np.concatenate([np.arange(0.5, 40, 5), np.arange(43.5, 100, 5)])
    assert not divider.divides_by(edges, marks, 5)
    # too few intervals to judge
    assert not divider.divides_by(edges, [0.5, 5.5, 10.5], 5)


def test_window_counts_guard_skips_an_early_mark():
    edges = np.arange(300) * 1.0
    marks = [10.5, 22.5, 34.5, 100.7, 113.7, 126.7]
    windows = [(0.0, 60.0), (100.0, 140.0)]
    assert divider.window_counts(edges, marks, windows) == [12, 13]
    assert divider.window_counts(edges, marks, windows, guard=1.0) == [12, 13]
    assert divider.window_counts(edges, marks, [(100.0, 140.0)], guard=0.5) == [13]
    # with the guard the mark 0.7 after the window start is skipped, leaving one mark in (100.9, 120]
    assert divider.window_counts(edges, marks, [(100.0, 120.0)], guard=0.9) == [None]


def test_count_errors_missing_is_an_error():
    assert divider.count_errors([12, 13, 14], [12, 13, 14]) == 0
    assert divider.count_errors([12, 13, 14], [12, 12, 14]) == 1
    assert divider.count_errors([12, 13, 14], [None, 13, 28]) == 2
    with pytest.raises(ValueError):
        divider.count_errors([12, 13], [12])


# repeatability

def test_phase_spread_known():
    clock_edges = np.arange(1000) * PERIOD
    offsets = np.array([3.0, 3.5, 2.5, 3.2]) * 1e-12
    edges = clock_edges[[100, 212, 331, 455]] + offsets
    assert divider.phase_spread(edges, clock_edges) == pytest.approx(1.0e-12, abs=1e-15)


def test_phase_spread_across_a_whole_period():
    # delays just under and just over one period are 0.4 ps apart, not most of a period
    clock_edges = np.arange(1000) * PERIOD
    edges = clock_edges[[100, 200, 300]] + np.array([PERIOD - 0.2e-12, PERIOD + 0.2e-12, PERIOD])
    assert divider.phase_spread(edges, clock_edges) == pytest.approx(0.4e-12, abs=1e-15)


def test_phase_spread_bad_input_fails():
    clock_edges = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        divider.phase_spread([5 * PERIOD], clock_edges)
    with pytest.raises(ValueError):
        divider.phase_spread([-PERIOD, 5 * PERIOD], clock_edges)


# worst

@pytest.mark.parametrize("values, worst", [([49.0, 52.5], 2.5), ([52.5, 49.0], 2.5),
                                           ([47.0, 51.0], 3.0), ([51.0, 47.0], 3.0)])
def test_worst_offset_either_order(values, worst):
    assert divider.worst_offset(values, 50.0) == pytest.approx(worst)


def test_worst_offset_bad_input_fails():
    with pytest.raises(ValueError):
        divider.worst_offset([], 50.0)
    with pytest.raises(ValueError):
        divider.worst_offset([50.0, float("nan")], 50.0)


# device count

NETLIST = """
.subckt prescaler vdd vss clk mc out
Np1 a b vdd vdd pmos_lvt l=20n nfin=2
Nn1 a b vss vss nmos_lvt l=20n nfin=2
Cw1 a vss {wire_cap}
.ends prescaler
.subckt counters vdd vss clk m2 m1 m0 s1 s0 mc div
Nn1 a b vss vss nmos_lvt l=20n nfin=1
.ends counters
.subckt ring vring vss n1 n2 n3
Np1 n2 n1 vring vring pmos_lvt l=20n nfin=8
.ends ring
"""


def test_transistors_counts_named_cells_only():
    assert divider.transistors(NETLIST, {"prescaler", "counters"}) == 3
    assert divider.transistors(NETLIST, {"prescaler"}) == 2


def test_transistors_missing_cell_fails():
    with pytest.raises(ValueError, match="nokit"):
        divider.transistors(NETLIST, {"prescaler", "nokit"})


# supply power

def test_supply_power_known_and_signed():
    time = np.linspace(0, 10e-9, 1001)
    drawn = np.where(time < 5e-9, -4e-3, -2e-3)
    assert divider.supply_power_mw(time, drawn, 0.7) == pytest.approx(2.1, rel=1e-3)
    assert divider.supply_power_mw(time, drawn, 0.7, start=5e-9) == pytest.approx(1.4, rel=1e-3)
    assert divider.supply_power_mw(time, -drawn, 0.7) == pytest.approx(-2.1, rel=1e-3)


def test_supply_power_no_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        divider.supply_power_mw(time, np.full(11, -1e-3), 0.7, start=2e-9)
    with pytest.raises(ValueError):
        divider.supply_power_mw(time, np.full(10, -1e-3), 0.7)


# transient deck lines

def test_transient_lines_keep_what_they_write():
    lines = divider.transient_lines(3e-12, 9.4e-08, ["v(clk)", "v(div)", "i(vddd)"], "run.txt")
    assert lines[0] == ".tran 3e-12 9.4e-08 0 3e-12 uic"
    assert lines[1] == ".save v(clk) v(div) i(vddd)"
    assert "wrdata run.txt v(clk) v(div) i(vddd)" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("step, stop, vectors", [(1e-12, 2e-8, []), (1e-12, 2e-8, ["v(a) v(b)"]),
                                                 (1e-12, 2e-8, ["v(a)", ""]), (0.0, 2e-8, ["v(a)"]),
                                                 (-1e-12, 2e-8, ["v(a)"]), (3e-8, 2e-8, ["v(a)"])])
def test_transient_lines_garbled_fail(step, stop, vectors):
    with pytest.raises(ValueError):
        divider.transient_lines(step, stop, vectors, "run.txt")


RC = """* rc clock
v1 a 0 pulse(0 0.7 10p 10p 10p 90p 400p)
r1 a b 1k
c1 b 0 50f
"""


def test_transient_lines_run_and_write_their_vectors(tmp_path, ngspice_tools):
    path = tmp_path / "rc.txt"
    lines = divider.transient_lines(1e-12, 300e-12, ["v(a)", "v(b)", "i(v1)"], path)
    spice.run(RC + "\n".join(lines) + "\n", tmp_path, "rc", minutes=1)
    found = spice.wrdata(path)
    assert len(found) == 3
    assert found[0][0][-1] == pytest.approx(300e-12)
    # the 50 ps RC node 90 ps after the end of a 10 ps ramp
    tau, ramp = 50e-12, 10e-12
    node = 0.7 * (1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-90e-12 / tau))
    at = [float(np.interp(100e-12, *column)) for column in found]
    assert at[0] == pytest.approx(0.7, abs=1e-3)
    assert at[1] == pytest.approx(node, abs=2e-3)
    assert at[2] == pytest.approx(-(0.7 - node) / 1e3, rel=0.03)


def test_deck_that_writes_an_unsaved_vector_fails(tmp_path, ngspice_tools):
    lines = divider.transient_lines(1e-12, 2e-9, ["v(b)"], tmp_path / "rc.txt")
    lines[lines.index(".save v(b)")] = ".save v(a)"
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(RC + "\n".join(lines) + "\n", tmp_path, "rc", minutes=1)
