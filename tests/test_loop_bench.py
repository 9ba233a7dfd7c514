"""The loop bench's own readings: the ramp window and the transistor run's figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from hakea import dco, loopfit  # noqa: E402
from hakea.loopdeck import PERIOD  # noqa: E402

VDD = 0.7


def test_in_range_takes_the_longest_stretch():
    assert loopfit.in_range([6, 5, 3, 0, -2, -6, -8, -8], first=1) == (1, 5)
    assert loopfit.in_range([0, 1, 2, 8, 1, 2, 3, 4, -8], first=1) == (4, 7)
    assert loopfit.in_range([0, 1, 2, 3, 8, 1, 2, -8], first=1) == (1, 3)


def test_in_range_skips_the_landing_cycle_and_end_codes():
    assert loopfit.in_range([8, 7, 7], first=1) == (1, 2)
    assert loopfit.in_range([0, -8, 8], first=1) == (1, 0)
    assert loopfit.in_range([3, 2, 8, 1]) == (0, 1)


def synthetic(spur_cycles=0.002, step_error=-4, p_after=3, word_slope=-0.01, current=-2e-3, ratio=24):
    """A locked 6 GHz clock with sinusoidal phase modulation at f_ref and a loop that answers the step."""
    cycles = loop.TRANSISTOR_CYCLES
    start = 9.5e-9
    time = np.arange(0, start + (cycles + 1.5) * PERIOD, 1e-12)
    phase = 6e9 * time + spur_cycles * np.sin(2 * np.pi * 250e6 * time)
    aligned = [start + k * PERIOD + (30e-12 if k >= loop.TRANSISTOR_STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    error = np.zeros_like(time)
    p = np.zeros_like(time)
    for k, edge in enumerate(aligned):
        if k == loop.TRANSISTOR_STEP_CYCLE:
            error[time >= edge + 0.5 * PERIOD] = step_error
        elif k == loop.TRANSISTOR_STEP_CYCLE + 1:
            error[time >= edge + 0.5 * PERIOD] = 0
        if loop.TRANSISTOR_STEP_CYCLE < k < loop.TRANSISTOR_STEP_CYCLE + 5:
            p[time >= edge] = p_after
        elif k >= loop.TRANSISTOR_STEP_CYCLE + 5:
            p[time >= edge] = 0
    word = 600 + word_slope * np.maximum(time - aligned[loop.TRANSISTOR_STEP_CYCLE], 0) / PERIOD
    traces = {
        "out": (time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))),
        "div": (time, VDD / 2 * (1 + np.sin(2 * np.pi * (phase + 0.5) / ratio))),
        "ones": (time, 8 - error), "q0": (time, VDD + 0 * time), "q15": (time, 0 * time),
        "lead": (time, 0 * time), "word": (time, word), "signed_p": (time, p),
        "isupply": (time, current + 0 * time),
    }
    return traces, aligned


def test_transistor_figures_known_answers():
    traces, aligned = synthetic()
    _, found = loop.transistor_figures(traces, aligned, VDD)
    # 0.002 cycles of phase at f_ref: 20 log10(pi * 0.002) = -44.04 dBc
    assert found["spur_dbc"] == pytest.approx(-44.04, abs=0.1)
    assert found["spur_2f_dbc"] < -80
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-6, abs=0)
    assert found["count_errors"] == 0
    assert found["sign_errors"] == 0


def test_transistor_figures_catch_a_wrong_sign_and_count():
    traces, aligned = synthetic(p_after=-3)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["sign_errors"] == 1
    # the step read late, and p answering it by removing load: both wrong for REF late
    traces, aligned = synthetic(step_error=4)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["sign_errors"] == 2


def rows(errors, ps):
    return [{"error": e, "p": p, "word": 600.0} for e, p in zip(errors, ps)]


def test_correction_sign_follows_the_code_one_cycle_before():
    # p answers the code read one cycle before it
    assert loop.correction_sign_errors(rows([-4, -3, -2, -1, 0, 0], [0, 25, 19, 12, 6, 0])) == 0
    assert loop.correction_sign_errors(rows([-4, -3, -2, -1, 0, 0], [0, -25, 19, 12, 6, 0])) == 1
    assert loop.correction_sign_errors(rows([-4, -3, -2, -1, 0, 0], [0, 25, 19, 0, 6, 0])) == 1
    # a code of 0 asks for nothing, so its next p is not judged
    assert loop.correction_sign_errors(rows([-4, 0, 2, 0], [0, 25, 7, -12])) == 0
    # p lined up with the same cycle's code instead of the one before is caught
    assert loop.correction_sign_errors(rows([-4, 2, -2, 2], [25, -12, 12, -12])) == 3
    assert loop.correction_sign_errors(rows([4, 3], [0, -19])) == 1


def test_transistor_figures_reject_a_source_current_of_the_wrong_sign():
    traces, aligned = synthetic(current=2e-3)
    with pytest.raises(ValueError):
        loop.transistor_figures(traces, aligned, VDD)


def test_transistor_figures_fail_on_a_short_run():
    traces, aligned = synthetic()
    with pytest.raises(Exception):
        loop.transistor_figures(traces, aligned[:10], VDD)


def test_transistor_figures_count_a_wrong_ratio():
    traces, aligned = synthetic(ratio=23)
    assert loop.transistor_figures(traces, aligned, VDD)[1]["count_errors"] >= 24


def test_gap_is_a_distance_in_percent():
    assert loop.gap_pct(6.06e9, 6e9) == pytest.approx(1.0)
    assert loop.gap_pct(5.94e9, 6e9) == pytest.approx(1.0)
    assert loop.gap_pct(1.9e6, 1.6e6) == pytest.approx(18.75)
    assert loop.gap_pct(1.6e6, 1.9e6) == pytest.approx(15.789, abs=1e-3)
    for bad in ((1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            loop.gap_pct(*bad)


def test_preset_takes_the_fraction_and_moves_the_edge():
    # 3 MHz slow at code 600 with 2 MHz a code: the preset is 601.5, run whole at 601 until release
    found = dict(hz=5.997e9, slope=2e6, edge=12e-9, refbuf=30e-12)
    value, division = loop.preset(found, 600)
    assert value == pytest.approx(601.5)
    assert division["period"] == PERIOD
    assert division["edge"] == pytest.approx(12e-9 * 5.997e9 / 5.999e9)
    assert division["edge"] < found["edge"]
    # fast by the same amount: the whole code falls by two, so DIV comes later
    value, division = loop.preset(dict(found, hz=6.003e9), 600)
    assert value == pytest.approx(598.5)
    assert division["edge"] == pytest.approx(12e-9 * 6.003e9 / 5.999e9)


def test_preset_refuses_a_code_outside_the_dac():
    with pytest.raises(loop.spice.SimulationError):
        loop.preset(dict(hz=5.9e9, slope=1e5, edge=12e-9, refbuf=30e-12), 1000)


def test_loop_gains_follow_delta_and_the_slopes():
    found = loop.loop_gains({"integral": 1.9e6, "proportional": -180e3}, 6.5e-12)
    # 1.9 MHz of 6 GHz over 4 ns is 1.267 ps, 0.1949 of a 6.5 ps step
    assert found["integral"] == pytest.approx(0.19487, rel=1e-4)
    assert found["proportional"] == pytest.approx(0.018462, rel=1e-4)
    assert loop.loop_gains({"integral": 1.9e6, "proportional": -180e3}, 13e-12)["integral"] == pytest.approx(0.09744, rel=1e-3)


def test_sweep_reads_each_code_a_cycle_after_its_change_and_the_first_later():
    windows = loop.sweep_windows(3, 618)
    assert [(w.band, w.code, w.pcode) for w in windows] == [(3, 618, 0), (3, 634, 0), (3, 618, -32), (3, 618, 32)]
    assert [w.settle for w in windows] == pytest.approx([10e-9, 4e-9, 4e-9, 4e-9], abs=1e-15)
    assert all(w.length - w.settle == pytest.approx(2e-9, abs=1e-15) for w in windows)
    dco._place(windows)
    # the second code changes 12 ns in and is read 16 to 18 ns in
    assert windows[1].start == pytest.approx(12e-9, abs=1e-15)
    assert windows[1].start + windows[1].settle == pytest.approx(16e-9, abs=1e-15)
    assert windows[-1].stop == pytest.approx(30e-9, abs=1e-15)


def test_sweep_without_the_proportional_span_holds_the_slope_codes():
    windows = loop.sweep_windows(0, 0, proportional=False)
    assert [(w.code, w.settle) for w in windows] == [(0, pytest.approx(10e-9)), (16, pytest.approx(4e-9))]
    with pytest.raises(ValueError):
        loop.sweep_windows(0, 1020)


def test_slope_pair_stays_between_two_carries():
    # mid-block: the code sits in the middle of the pair
    assert loop.slope_pair(530) == 522
    # just below a carry (544): the pair stays under it, just above: over it
    assert loop.slope_pair(542.25) == 527
    assert loop.slope_pair(544) == 544
    assert loop.slope_pair(545.7) == 544
    # both ends of the DAC
    assert loop.slope_pair(0) == 0
    assert loop.slope_pair(1023) == 1007
    for code in np.arange(0, 1023, 0.37):
        low = loop.slope_pair(code)
        assert low >> 5 == (low + loop.SLOPE_CODES) >> 5 == int(code) >> 5


def test_slope_pair_refuses_a_code_outside_the_dac():
    for code in (-1, 1024, float("nan")):
        with pytest.raises(ValueError):
            loop.slope_pair(code)


def test_carry_code_names_the_code_across_a_near_carry():
    # 6 GHz estimated 1.5 codes under the carry at 544, slope codes 527 and 543: read 544
    assert loop.carry_code(542.5, 527) == 544
    # estimated just over it, slope codes 544 and 560: read 543
    assert loop.carry_code(545.2, 544) == 543
    # three codes from it, still read; four codes and more, not
    assert loop.carry_code(541.0, 544) == 543
    assert loop.carry_code(540.0, 544) is None
    assert loop.carry_code(530.0, 522) is None
    # a carry at either end of the DAC is no carry
    assert loop.carry_code(1.0, 0) is None


def test_preset_dithers_across_a_carry_that_the_prerun_read():
    # line: 5.997 GHz at 527, 2 MHz a code, so 5.999 at 528 and 6.029 at 543; but take a ring
    # whose slope codes sit at 527..543 with 6 GHz just under the carry at 544
    found = dict(hz=5.967e9, slope=2e6, edge=12e-9, refbuf=30e-12, carry=(544, 6.004e9))
    # f(543) = 5.999 GHz on the line, f(544) = 6.004 GHz read: 6 GHz at 543 + 1/5
    value, division = loop.preset(found, 527)
    assert value == pytest.approx(543.2)
    assert division["hz"] == pytest.approx(5.999e9)
    # beyond the carry the same slope runs through the code read there
    assert loop.frequency_at(found, 527, 546) == pytest.approx(6.008e9)
    # from above: slope codes 544..560, 6 GHz under the carry at 543 read across it
    found = dict(hz=6.003e9, slope=2e6, edge=12e-9, refbuf=30e-12, carry=(543, 5.995e9))
    value, division = loop.preset(found, 544)
    assert value == pytest.approx(543 + 5 / 8)
    assert division["hz"] == pytest.approx(5.995e9)
    assert loop.frequency_at(found, 544, 541) == pytest.approx(5.991e9)


def test_preset_refuses_a_slope_of_the_wrong_sign():
    with pytest.raises(loop.spice.SimulationError):
        loop.preset(dict(hz=5.997e9, slope=-2e6, edge=12e-9, refbuf=30e-12), 600)


def test_operating_point_refuses_a_ring_level_outside_the_supply(tmp_path):
    from hakea import loopdeck
    for level in (0.0, 0.7, -0.2, float("nan")):
        with pytest.raises(ValueError):
            loopdeck.operating_point(tmp_path, 2, 600, 0.7, level=level)


def test_read_keeps_the_later_of_a_repeated_time(tmp_path):
    from hakea import loopdeck
    probes = ["a", "b"]
    time_axis = [0.0, 1e-12, 1e-12, 2e-12]
    rows = [(t, 0.1 * k, 0.2 * k, -1e-3) for k, t in enumerate(time_axis)]
    path = tmp_path / "run.txt"
    path.write_text("\n".join(" ".join(f"{t:.6e} {v:.6e}" for v in values) for t, *values in rows) + "\n")
    traces = loopdeck.read(path, probes)
    assert list(traces["a"][0]) == [0.0, 1e-12, 2e-12]
    assert traces["a"][1] == pytest.approx([0.0, 0.2, 0.3])
    assert traces["b"][1] == pytest.approx([0.0, 0.4, 0.6])
    # a time that goes back is not a repeated point
    path.write_text("".join(f"{t:.6e} 0 {t:.6e} 0 {t:.6e} 0\n" for t in [0.0, 2e-12, 1e-12]))
    with pytest.raises(loopdeck.spice.SimulationError):
        loopdeck.read(path, probes)


def test_model_rows_keep_the_model_runs_codes_a_cycle():
    result = loop.model.Run(ref=np.zeros(3), div=np.zeros(3), tau=np.zeros(3), ones=np.array([9, 8, 7]),
                            error=np.array([-1, 0, 1]), p=np.array([-5.0, 0.0, 7.0]), integral=np.zeros(3),
                            level=np.zeros(3), word=np.array([511.5, 512.0, 512.25]))
    rows = loop.model_rows(result)
    assert [row["error"] for row in rows] == [-1, 0, 1]
    assert [row["p"] for row in rows] == [-5.0, 0.0, 7.0]
    assert [row["word"] for row in rows] == [511.5, 512.0, 512.25]


def test_lock_plot_draws_the_model_beside_the_transistor_run(tmp_path):
    transistor = [{"error": e, "p": -2.0 * e, "word": 512.0 + 0.1 * k} for k, e in enumerate([3, 1, 0, 0])]
    beside = [{"error": e, "p": -2.0 * e, "word": 512.0 + 0.1 * k} for k, e in enumerate([3, 2, 0, 0])]
    path = tmp_path / "lock.png"
    loop.plot([(transistor, 0, "transistor run"), (beside, 0, "model")], path, "tt")
    assert path.stat().st_size > 0


# Running state: the supply current and pbias's drift

TAU = 700e-9


def gate_traces(gate, stop=180e-9, ripple=1e-3):
    """vdd and pbias with a 6 GHz ripple that pbias follows through its filter to vdd, and
    vdd - pbias given by `gate` (a function of time)."""
    time = np.arange(0, stop, 5e-12)
    supply = 0.6629 + ripple * np.sin(2 * np.pi * 6e9 * time)
    return {"vdd": (time, supply), loop.PBIAS: (time, supply - gate(time))}


def exponential_mean(first, second, tau=TAU):
    """Mean of 1 - exp(-t / tau) over [first, second]."""
    return 1 - tau * (np.exp(-first / tau) - np.exp(-second / tau)) / (second - first)


def test_pbias_drift_reads_a_relaxing_filter():
    edges = [10e-9 + k * PERIOD for k in range(41)]
    traces = gate_traces(lambda t: 0.408 - 30e-6 * (1 - np.exp(-t / TAU)))
    expected = -30e-6 * (exponential_mean(edges[-2], edges[-1]) - exponential_mean(edges[0], edges[1]))
    assert expected == pytest.approx(-5.89e-6, rel=0.01)
    assert loop.pbias_drift(traces, edges) == pytest.approx(expected, rel=2e-3)
    levels = loop.bias_levels(traces, edges)
    assert levels.size == 40
    assert levels[0] == pytest.approx(0.408 - 30e-6 * exponential_mean(edges[0], edges[1]), abs=1e-8)
    # rising the other way
    traces = gate_traces(lambda t: 0.408 + 30e-6 * (1 - np.exp(-t / TAU)))
    assert loop.pbias_drift(traces, edges) == pytest.approx(-expected, rel=2e-3)


def bumps(first, second):
    """vdd - pbias with a step of first[1] V over period first[0] and second[1] over period second[0]."""
    def gate(time):
        level = np.full_like(time, 0.408)
        for period, size in (first, second):
            level[(time >= 10e-9 + period * PERIOD) & (time < 10e-9 + (period + 1) * PERIOD)] += size
        return level
    return gate


def test_pbias_drift_keeps_the_largest_departure_in_either_order():
    edges = [10e-9 + k * PERIOD for k in range(41)]
    for first, second, largest in (((10, 20e-6), (30, -30e-6), -30e-6), ((10, -30e-6), (30, 20e-6), -30e-6),
                                   ((10, 30e-6), (30, -20e-6), 30e-6), ((10, -20e-6), (30, 30e-6), 30e-6)):
        assert loop.pbias_drift(gate_traces(bumps(first, second)), edges) == pytest.approx(largest, rel=1e-3)


def test_pbias_drift_refuses_a_missing_or_garbled_trace():
    edges = [10e-9 + k * PERIOD for k in range(41)]
    traces = gate_traces(lambda t: 0.408 + 0 * t)
    with pytest.raises(ValueError):
        loop.pbias_drift({"vdd": traces["vdd"]}, edges)
    with pytest.raises(ValueError):
        loop.pbias_drift({loop.PBIAS: traces[loop.PBIAS]}, edges)
    time, pbias = traces[loop.PBIAS]
    garbled = pbias.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        loop.pbias_drift(dict(traces, **{loop.PBIAS: (time, garbled)}), edges)
    # one period only, edges out of order, and edges beyond the run's end
    with pytest.raises(ValueError):
        loop.pbias_drift(traces, edges[:2])
    with pytest.raises(ValueError):
        loop.pbias_drift(traces, edges[::-1])
    with pytest.raises(ValueError):
        loop.pbias_drift(traces, [10e-9 + k * PERIOD for k in range(60)])


def test_running_current_is_the_mean_drawn_over_whole_periods():
    time = np.arange(0, 20e-9, 1e-12)
    ringing = 0.4e-3 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 0.36e9 * time)
    current = -1.5e-3 - 0.5e-3 * np.sin(2 * np.pi * 250e6 * time) - ringing
    drawn = loop.running_current({"isupply": (time, current)}, 9e-9, 17e-9)
    assert drawn == pytest.approx(1.5e-3, rel=2e-3)
    with pytest.raises(ValueError):
        loop.running_current({"isupply": (time, -current)}, 9e-9, 17e-9)
    with pytest.raises(ValueError):
        loop.running_current({"vdd": (time, current)}, 9e-9, 17e-9)
    with pytest.raises(ValueError):
        loop.running_current({"isupply": (time, current)}, 9e-9, 25e-9)


AT_REST = """lsupply#branch = 2.1000000000e-03
supply = {supply:.10e}
supply_l = {supply:.10e}
vdd = {chip:.10e}
xdpll.xdco.pbias = 2.5446652673e-01
xdpll.xdco.xbias.pf = 2.5446652673e-01
op_done = 1
"""


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.mark.parametrize("excess, source", [(0.0, "{vdd}"), (200e-6, "0.6998"), (-50e-6, "0.70005")])
def test_operating_point_at_the_running_supply(monkeypatch, tmp_path, stand_in, excess, source):
    from hakea import loopdeck
    decks = []
    lowered = VDD - excess

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        return AT_REST.format(supply=lowered, chip=lowered - 2.1e-3)

    monkeypatch.setattr(loopdeck.spice, "run", run)
    found = loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, excess=excess)
    assert f"Vsupply supply 0 {source}\n" in decks[-1]
    assert found["current"] == pytest.approx(2.1e-3 + excess, rel=1e-9)
    assert found["nodes"]["supply_l"] == VDD and found["nodes"]["supply"] == VDD
    assert found["nodes"]["vdd"] == pytest.approx(lowered - 2.1e-3)
    # a drop of more than 5% of the supply is not a running loop's
    with pytest.raises(ValueError):
        loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, excess=0.05)
    # the start's own charge on the filter: both of its nodes start that much lower
    moved = loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, excess=excess, injection=27e-6)
    for name in loopdeck.FILTER:
        assert moved["nodes"][name] == pytest.approx(found["nodes"][name] - 27e-6, abs=1e-12)
    assert moved["nodes"]["vdd"] == found["nodes"]["vdd"]
    raised = loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, excess=excess, injection=-27e-6)
    assert raised["nodes"][loopdeck.PBIAS] == pytest.approx(found["nodes"][loopdeck.PBIAS] + 27e-6, abs=1e-12)
    with pytest.raises(ValueError):
        loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, excess=excess, injection=2e-3)


def test_operating_point_refuses_a_start_without_the_filter_node(monkeypatch, tmp_path, stand_in):
    from hakea import loopdeck
    log = AT_REST.format(supply=VDD, chip=VDD - 2.1e-3).replace("xdpll.xdco.xbias.pf", "xdpll.xdco.xbias.pg")
    monkeypatch.setattr(loopdeck.spice, "run", lambda deck, folder, name, minutes=30: log)
    with pytest.raises(loopdeck.spice.SimulationError):
        loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2, injection=27e-6)
    assert loopdeck.operating_point(tmp_path, 2, 600, VDD, level=0.2)["current"] == pytest.approx(2.1e-3)
