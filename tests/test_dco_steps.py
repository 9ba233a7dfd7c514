import numpy as np
import pytest

from hakea import dco


def ring(profile, stop, resolution=0.05e-12):
    """Phase edges of a ring whose frequency follows profile(time)."""
    time = np.arange(0, stop, resolution)
    phase = np.concatenate([[0.0], np.cumsum(profile(time[:-1]) * resolution)])
    return [np.interp(np.arange(k / 3 + 0.1, phase[-1], 1.0), phase, time) for k in range(3)]


def held(levels, tails, windows):
    """Each window holds its level, after a first `tail` seconds at an intermediate level."""
    def profile(time):
        hz = np.full(time.shape, levels[0])
        for window, level, (length, during) in zip(windows[1:], levels[1:], tails):
            hz = np.where(time >= window.start, level, hz)
            hz = np.where((time >= window.start) & (time < window.start + length), during, hz)
        return hz
    return profile


LEVELS = [5.7e9, 6.9e9, 5.9e9, 6.0e9, 6.03e9]


# Step error and pushing

def test_step_error_of_known_steps_both_ways():
    assert dco.step_error_pct(6.0e9, 6.3e9, 6.5e9) == pytest.approx(40.0)
    assert dco.step_error_pct(6.5e9, 6.2e9, 6.0e9) == pytest.approx(40.0)
    assert dco.step_error_pct(6.0e9, 6.6e9, 6.5e9) == pytest.approx(20.0)


@pytest.mark.parametrize("reading", [(6e9, 6.1e9, 6e9), (6e9, float("nan"), 6.2e9), (6e9, "6.1e9", 6.2e9),
                                     (-6e9, 6.1e9, 6.2e9), (6e9, 6.1e9, None)])
def test_step_error_fails_on_no_step_or_garbled(reading):
    with pytest.raises(ValueError):
        dco.step_error_pct(*reading)


def test_pushing_sign_and_scale():
    assert dco.pushing_pct_per_10mv(6.00e9, 6.06e9, 0.01) == pytest.approx(1.0)
    assert dco.pushing_pct_per_10mv(6.06e9, 6.00e9, 0.01) == pytest.approx(-100 * 0.06 / 6.06)
    assert dco.pushing_pct_per_10mv(6.00e9, 6.06e9, 0.005) == pytest.approx(2.0)
    assert dco.pushing_pct_per_10mv(6.00e9, 6.06e9, -0.01) == pytest.approx(-1.0)
    for volts in (0, float("nan"), "0.01"):
        with pytest.raises(ValueError):
            dco.pushing_pct_per_10mv(6e9, 6.06e9, volts)


# Setting and plan

def bank(band, code):
    return 9e9 * (1 + 0.4 * code / 1023) / (1 + 0.27 * band)


BANK = [(bank(band, 0), bank(band, 1023)) for band in range(16)]


def test_setting_lands_near_target_and_mid_code():
    band, code = dco.step_setting(BANK, 6e9)
    assert bank(band, code) == pytest.approx(6e9, rel=2e-3)
    assert 200 < code < 823


def test_setting_clips_to_the_bank():
    assert dco.step_setting(BANK, 20e9) == (0, 1023)
    assert dco.step_setting(BANK, 1e9) == (15, 0)


@pytest.mark.parametrize("bands", [BANK[:15], [(high, low) for low, high in BANK],
                                   BANK[:3] + [(float("nan"), 1e9)] + BANK[4:], [[1e9, 2e9, 3e9]] * 16])
def test_setting_fails_on_garbled_bands(bands):
    with pytest.raises(ValueError):
        dco.step_setting(bands)


@pytest.mark.parametrize("band, code", [(2, 665), (0, 275), (4, 555), (0, 1000), (15, 10), (7, 40)])
def test_plan_steps_onto_the_setting(band, code):
    windows = dco.step_plan(band, code)
    settings = [(window.band, window.code) for window in windows]
    assert settings[-2:] == [(band, code)] * 2
    assert abs(settings[1][1] - settings[0][1]) == 512 and settings[1][0] == settings[0][0]
    assert abs(settings[2][0] - settings[1][0]) == 1 and settings[2][1] == settings[1][1]
    assert abs(settings[3][1] - settings[2][1]) == 32 and settings[3][0] == settings[2][0]
    assert all(later.start == earlier.stop for earlier, later in zip(windows, windows[1:]))


def test_plan_band_change_undoes_the_code_step():
    windows = dco.step_plan(2, 665)
    assert (windows[0].band, windows[0].code) == (1, 121)
    windows = dco.step_plan(4, 300)
    assert (windows[0].band, windows[0].code) == (5, 780)


def test_plan_rejects_bad_setting():
    with pytest.raises(ValueError):
        dco.step_plan(16, 500)
    with pytest.raises(ValueError):
        dco.step_plan(2, 1024)


# Figures from the ring's phases

def test_figures_of_known_tails():
    windows = dco.step_plan(2, 665)
    # the 512-code step sits 6 ns at a quarter of the way, the others settle at once
    profile = held(LEVELS, [(6e-9, 6.6e9), (0, 0), (0, 0), (0, 0)], windows)
    figures, rows = dco.step_figures(ring(profile, windows[-1].stop), windows)
    assert figures["step512_error_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["band_step_error_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["step32_error_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["step_error_pct"] == figures["step512_error_pct"]
    assert figures["supply_pushing_pct_per_10mv"] == pytest.approx(0.5, rel=1e-3)
    assert [row[0] for row in rows] == ["step512", "band_step", "step32", "supply"]


def test_supply_step_is_read_at_the_end_of_its_shorter_hold():
    windows = dco.step_plan(2, 665)
    assert [window.length for window in windows[1:]] == [dco.STEP_HOLD] * 3 + [dco.SUPPLY_HOLD]
    assert dco.SUPPLY_HOLD < dco.STEP_HOLD
    # the supply network rings for the first 9 ns of the hold, then the ring sits 0.5% up
    profile = held(LEVELS, [(0, 0), (0, 0), (0, 0), (9e-9, 6.2e9)], windows)
    figures, rows = dco.step_figures(ring(profile, windows[-1].stop), windows)
    assert figures["supply_pushing_pct_per_10mv"] == pytest.approx(0.5, rel=1e-3)
    assert rows[-1][-1] == pytest.approx(6.03e9, rel=1e-5)


def test_figures_pick_the_worst_in_both_orders():
    windows = dco.step_plan(2, 665)
    first = held(LEVELS, [(0, 0), (6e-9, 5.95e9), (6e-9, 6.01e9), (0, 0)], windows)
    second = held(LEVELS, [(0, 0), (6e-9, 6.4e9), (6e-9, 5.994e9), (0, 0)], windows)
    figures, _ = dco.step_figures(ring(first, windows[-1].stop), windows)
    assert figures["band_step_error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["step32_error_pct"] == pytest.approx(100 * 0.01 / 0.1, rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(10.0, rel=1e-3)
    figures, _ = dco.step_figures(ring(second, windows[-1].stop), windows)
    assert figures["band_step_error_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["step32_error_pct"] == pytest.approx(6.0, rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(50.0, rel=1e-3)


def test_figures_resolution_of_settled_ring():
    windows = dco.step_plan(2, 665)
    figures, _ = dco.step_figures(ring(held(LEVELS, [(0, 0)] * 4, windows), windows[-1].stop), windows)
    assert figures["step_resolution_pct"] < 0.01


def test_figures_fail_on_missing_edges_or_windows():
    windows = dco.step_plan(2, 665)
    phases = ring(held(LEVELS, [(0, 0)] * 4, windows), windows[-1].stop)
    with pytest.raises(ValueError):
        dco.step_figures(phases, windows[:-1])
    short = [edges[edges < windows[-1].start] for edges in phases]
    with pytest.raises(ValueError):
        dco.step_figures(short, windows)
    # one edge missing from the reading a cycle after the band change
    middle = windows[2].start + 4e-9
    gap = [phases[0][np.abs(phases[0] - middle) > 0.1e-9]] + phases[1:]
    with pytest.raises(ValueError):
        dco.step_figures(gap, windows)


def test_reading_spread_of_alternating_ring():
    windows = [dco.Window(2, 0, 0, 0, 1e-9, 0.5e-9) for _ in range(4)]
    for k, window in enumerate(windows):
        window.start, window.stop = k * 1e-9, (k + 1) * 1e-9
    phases = ring(held([6.0e9, 6.012e9, 6.0e9, 6.012e9], [(0, 0)] * 3, windows), 4e-9)
    assert dco.reading_spread(phases, 0, 4e-9, 1e-9) == pytest.approx(6e6, rel=0.05)
    with pytest.raises(ValueError):
        dco.reading_spread(phases, 0, 1.5e-9, 1e-9)


def test_ring_phases_needs_three_waveforms():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        dco.ring_phases([(time, np.sin(time * 1e10))] * 2)


def test_rest_lines_take_the_oscillator_and_supply_nodes():
    rest = {"nodes": {"xdpll.xdco.pbias": 0.27311, "xdpll.xdco.n1": 0.0, "vdd": 0.69773,
                      "supply_l": 0.69999, "xdpll.xtdc.q3": 0.7, "ref": 0.0}, "current": 2.2e-3}
    text = " ".join(dco.rest_lines(rest))
    assert "v(xdco.pbias)=0.27311" in text and "v(xdco.n1)=0" in text
    assert "v(vdd)=0.69773" in text and "v(supply_l)=0.69999" in text
    assert "xtdc" not in text and "v(ref)" not in text


def test_rest_lines_refuse_a_state_without_the_oscillator():
    with pytest.raises(ValueError):
        dco.rest_lines({"nodes": {"vdd": 0.7, "xdpll.xtdc.q3": 0.7}, "current": 2e-3})


def test_run_started_tries_the_next_start_only_when_the_operating_point_fails(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) < 2:
            raise dco.spice.SimulationError("x.sp: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble")
        return "sweep_done = 1"

    monkeypatch.setattr(dco.spice, "run", run)
    assert dco.run_started(lambda variant: f"start {variant}\nwrdata sweep.txt", tmp_path, "x") == "sweep_done = 1"
    assert decks == ["start 0\nwrdata x.txt", "start 1\nwrdata x.txt"]


def test_run_started_passes_other_failures_and_the_last_start_on(monkeypatch, tmp_path):
    def late(deck, folder, name):
        raise dco.spice.SimulationError("x.sp: Timestep too small; time = 1e-9")

    monkeypatch.setattr(dco.spice, "run", late)
    with pytest.raises(dco.spice.SimulationError, match="time = 1e-9"):
        dco.run_started(lambda variant: "deck", tmp_path, "x")

    tried = []

    def never(deck, folder, name):
        tried.append(deck)
        raise dco.spice.SimulationError("x.sp: initial timepoint: trouble")

    monkeypatch.setattr(dco.spice, "run", never)
    with pytest.raises(dco.spice.SimulationError):
        dco.run_started(lambda variant: f"deck {variant}", tmp_path, "x")
    assert len(tried) == len(dco.op_starts(0.7))
