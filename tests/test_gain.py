"""The gain bench's band reading, its one-band table and the loop figures taken from them."""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from hakea import dco, model, pdac, proportional

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gain():
    return load("gain")


@pytest.fixture(scope="module")
def bench():
    return load("model")


def mid_hz(band):
    return 8.4e9 / (1 + 0.19 * band)


def reading(band, hz=None, code=model.MID_CODE, pcode=0):
    return {"window": dco.Window(band, code, pcode), "hz": mid_hz(band) if hz is None else hz}


# Band reading

def test_reading_plan_holds_the_fast_bands_at_mid_code(gain):
    plan = gain.reading_plan()
    assert [window.band for window in plan] == list(range(gain.READ_BANDS - 1, -1, -1))
    assert all(window.code == model.MID_CODE and window.pcode == 0 for window in plan)
    assert plan[0].settle > plan[1].settle + gain.READING_SETTLE / 2


def test_mid_table_known_answer_in_any_order(gain):
    results = [reading(band) for band in (3, 0, 7, 5, 1, 6, 2, 4)]
    mids = gain.mid_table(results)
    assert mids == pytest.approx([mid_hz(band) for band in range(gain.READ_BANDS)], rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda results: results[:-1], "no reading for band 7"),
    (lambda results: results + [reading(2)], "band 2 was read twice"),
    (lambda results: results + [reading(9)], "band 9 is not one of the bands read"),
    (lambda results: results[:3] + [reading(3, float("nan"))] + results[4:], "band 3 read nan"),
    (lambda results: results[:3] + [reading(3, -6e9)] + results[4:], "band 3 read"),
    (lambda results: results[:3] + [reading(3, None, 511)] + results[4:], "code 511"),
    (lambda results: results[:3] + [reading(3, None, 512, 32)] + results[4:], "p 32"),
])
def test_mid_table_fails_on_a_missing_or_garbled_reading(gain, change, message):
    results = [reading(band) for band in range(gain.READ_BANDS)]
    with pytest.raises(ValueError, match=message):
        gain.mid_table(change(results))


def test_pick_band_takes_the_nearer_bracketing_band_in_either_order(gain):
    # 6 GHz between 7.0 and 5.9 GHz: nearer the slower band, then nearer the faster one
    mids = np.array([8.4e9, 7.0e9, 5.9e9, 5.1e9, 4.5e9])
    assert gain.pick_band(mids) == 2
    nearer_fast = np.array([8.4e9, 6.2e9, 5.0e9, 4.5e9])
    assert gain.pick_band(nearer_fast) == 1
    assert gain.pick_band(np.array([6.5e9, 5.2e9, 4.4e9])) == 0
    assert gain.pick_band(np.array([5.9e9, 5.0e9, 4.4e9])) == 0


def test_pick_band_agrees_with_the_model_band_search(gain):
    generator = np.random.default_rng(5)
    for _ in range(400):
        mids = np.sort(generator.uniform(1.5e9, 11e9, model.BANDS))[::-1]
        ratio = int(generator.integers(12, 25))
        if mids[gain.READ_BANDS - 1] >= ratio * model.F_REF:
            continue
        assert gain.pick_band(mids[:gain.READ_BANDS], ratio) == model.band_search(mids, ratio * model.F_REF)


def test_pick_band_fails_where_it_cannot_see_the_bracket(gain):
    with pytest.raises(ValueError, match="below band 2"):
        gain.pick_band(np.array([9e9, 8e9, 7e9]))
    with pytest.raises(ValueError, match="do not fall"):
        gain.pick_band(np.array([8e9, 5e9, 5.5e9, 4e9]))
    with pytest.raises(ValueError, match="positive"):
        gain.pick_band(np.array([8e9, np.nan, 4e9]))


# One band's table

SLOPE = -150e3


def tuning_readings(bench, band=2, slope=SLOPE):
    rows = [(band, code, 0, 4.6e9 + 2.4e6 * code) for code in bench.TUNING_CODES if code != bench.PROPORTIONAL_CODE]
    middle = 4.6e9 + 2.4e6 * bench.PROPORTIONAL_CODE
    # the ring drifts up by 2 kHz a window while the proportional DAC is read
    rows += [(band, bench.PROPORTIONAL_CODE, code, middle + code * slope + 2e3 * window)
             for window, code in enumerate(pdac.SEQUENCE)]
    return rows


def test_band_table_known_answer(gain, bench):
    entry = gain.band_table(tuning_readings(bench), 2, bench)
    assert entry["band"] == 2 and entry["codes"] == list(bench.TUNING_CODES)
    assert entry["hz"][0] == pytest.approx(4.6e9) and entry["hz"][-1] == pytest.approx(4.6e9 + 2.4e6 * 1023)
    assert entry["hz"][2] == pytest.approx(4.6e9 + 2.4e6 * 512)
    assert entry["hz_per_code"] == pytest.approx(SLOPE, rel=1e-9)
    assert entry["add_hz_per_code"] == pytest.approx(SLOPE, rel=1e-9)
    assert entry["remove_hz_per_code"] == pytest.approx(SLOPE, rel=1e-9)
    assert entry["bits"]["add_hz"] == pytest.approx([SLOPE * (1 << k) for k in range(6)], rel=1e-9)
    assert gain.band_ring(entry).small_signal_hz() == pytest.approx(SLOPE, rel=1e-9)


def test_band_table_keeps_a_swapped_sign_and_a_doubled_step(gain, bench):
    swapped = gain.band_table(tuning_readings(bench, slope=-SLOPE), 2, bench)
    assert swapped["hz_per_code"] == pytest.approx(-SLOPE, rel=1e-9)
    doubled = gain.band_table(tuning_readings(bench, slope=2 * SLOPE), 2, bench)
    assert doubled["hz_per_code"] == pytest.approx(2 * SLOPE, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[1:], "0 readings at code 0, p 0"),
    (lambda rows: rows + rows[:1], "2 readings at code 0, p 0"),
    (lambda rows: rows[:-1], "the proportional readings run"),
    (lambda rows: rows + [(2, 300, 0, 5e9)], "does not hold"),
    (lambda rows: rows + [(3, 0, 0, 5e9)], "band 3"),
    (lambda rows: rows[:-1] + [rows[-1][:3] + (float("nan"),)], "read nan"),
    (lambda rows: rows[:1] + [(2, 256, 0, 4.0e9)] + rows[2:], "does not speed up"),
])
def test_band_table_fails_on_missing_or_garbled_readings(gain, bench, change, message):
    with pytest.raises(ValueError, match=message):
        gain.band_table(change(tuning_readings(bench)), 2, bench)


def test_ring_table_is_straight_between_the_measured_codes(gain):
    entry = {"codes": [0, 256, 512, 768, 1023], "hz": [4.0e9, 4.5e9, 5.5e9, 6.0e9, 7.0e9]}
    table = gain.ring_table(entry)
    assert table.shape == (dco.CODES,)
    assert table[0] == 4.0e9 and table[1023] == 7.0e9
    assert table[128] == pytest.approx(4.25e9) and table[640] == pytest.approx(5.75e9)


# Loop figures

def fitted_band(corner):
    """The chosen band's curve, banks and thresholds from a committed model-bench fit."""
    record = json.loads((ROOT / "tests" / "cases" / f"fit_{corner}.json").read_text())
    mids = np.array([np.interp(model.MID_CODE, entry["codes"], entry["hz"]) for entry in record["bands"]])
    band = model.band_search(mids, 24 * model.F_REF)
    banks = record["proportional"][band]
    entry = {"band": band, "codes": record["bands"][band]["codes"], "hz": record["bands"][band]["hz"],
             "add_hz_per_code": banks["add_hz_per_code"], "remove_hz_per_code": banks["remove_hz_per_code"]}
    return entry, record["tdc"]["thresholds_s"]


def test_loop_figures_on_the_tt_fit(gain):
    entry, thresholds = fitted_band("tt")
    found = gain.trimmed(entry, thresholds)
    figures = gain.figures(found)
    assert found.band == 2 and found.ratio == 24
    assert figures["bandwidth_mhz"] == pytest.approx(3.95, abs=0.1)
    assert figures["peaking_db"] < 1.5
    assert not found.trim.wrong_way


def test_loop_figures_fall_when_the_proportional_dac_turns_round(gain):
    entry, thresholds = fitted_band("tt")
    # both banks as the gain bench read them at tt with the sign rail driven from p6 itself
    entry |= {"add_hz_per_code": 22.386e3, "remove_hz_per_code": -7.5593e3}
    found = gain.trimmed(entry, thresholds)
    assert gain.figures(found)["bandwidth_mhz"] < 3
    assert found.trim.wrong_way


def test_figures_refuse_a_response_without_a_bandwidth(gain):
    entry, thresholds = fitted_band("tt")
    found = gain.trimmed(entry, thresholds)
    broken = type(found)(**{**found.__dict__, "bandwidth_hz": float("nan")})
    with pytest.raises(ValueError, match="bandwidth_mhz"):
        gain.figures(broken)


# Proportional DAC at single codes

def test_codes_plan_reads_every_code_between_rests(gain, bench):
    plan = gain.codes_plan(2, bench)
    pcodes = [window.pcode for window in plan]
    assert pcodes[0::2] == [0] * (len(gain.CODES_ORDER) + 1)
    assert pcodes[1::2] == list(gain.CODES_ORDER)
    assert sorted(abs(code) for code in gain.CODES_ORDER[::2]) == list(proportional.CODES)
    assert all(window.band == 2 and window.code == bench.PROPORTIONAL_CODE for window in plan)
    # every read window the same length, so a straight drift cancels between the rests
    assert {round(window.length - window.settle, 15) for window in plan} == {gain.CODES_READ}
    assert plan[0].settle == gain.CODES_FIRST_SETTLE > bench.FIRST_SETTLE


def test_rest_spread_ignores_a_straight_drift(gain):
    rows = [(0, 6e9 + 3e3 * number) if number % 2 == 0 else (1, 5.9e9) for number in range(9)]
    assert gain.rest_spread_ppm(rows) == pytest.approx(0, abs=1e-6)
    rows[4] = (0, rows[4][1] + 600)
    assert gain.rest_spread_ppm(rows) > 0.01
    with pytest.raises(ValueError, match="three"):
        gain.rest_spread_ppm(rows[:3])


# ngspice CPU time by run

def test_spent_records_each_run_and_returns_its_value(gain, monkeypatch):
    clock = iter([(0.0, 10.0), (0.0, 12.5), (0.0, 12.5), (0.0, 20.0)])
    monkeypatch.setattr(gain.spice, "cpu_seconds", lambda: next(clock))
    spent = gain.Spent()
    assert spent.run("band reading", lambda value: value * 2, 21) == 42
    assert spent.run("tuning", lambda: "done") == "done"
    assert spent == {"band reading": 2.5, "tuning": 7.5}
    assert spent.line() == "gain: ngspice CPU band reading 2.5 s, tuning 7.5 s"


def test_spent_records_a_run_that_raises(gain, monkeypatch):
    clock = iter([(0.0, 1.0), (0.0, 4.0)])
    monkeypatch.setattr(gain.spice, "cpu_seconds", lambda: next(clock))
    spent = gain.Spent()

    def failing():
        raise gain.spice.SimulationError("no convergence")

    with pytest.raises(gain.spice.SimulationError):
        spent.run("codes", failing)
    assert spent == {"codes": 3.0}
