"""The fit file's loader and tables, and the model bench's own readings."""

import copy
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from hakea import dco, fit, idac, pdac, tdc

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(fit.CODES)
MEASURED = [0, 256, 512, 768, 1023]
BASE_A = 1.5e-3
LSB_A = 0.75e-6
CARRY = 544
CARRY_A = -3 * LSB_A
HZ_PER_A = 4e12
BAND_HZ = [6.6e9 / (1 + 0.2 * band) for band in range(fit.BANDS)]


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line_hz(band, current):
    return BAND_HZ[band] + HZ_PER_A * (np.asarray(current) - BASE_A)


def record(nominal=None, worst=None):
    """A fit whose bands are exactly linear in the DAC current."""
    if nominal is None:
        nominal = BASE_A + LSB_A * CODES
    if worst is None:
        worst = 2 * nominal
    return {
        "made_by": "benches/model.py", "corner": "tt", "vdd": 0.7, "temp": 25.0,
        "bands": [{"band": band, "codes": list(MEASURED), "hz": list(line_hz(band, np.asarray(nominal)[MEASURED]))}
                  for band in range(fit.BANDS)],
        "proportional": [{"band": band, "code": 512, "hz_per_code": -180e3 + 5e3 * band,
                          "add_hz_per_code": -200e3 + 5e3 * band, "remove_hz_per_code": -160e3 + 5e3 * band}
                         for band in range(fit.BANDS)],
        "idac": {"vring": 0.38, "nominal_a": list(nominal), "worst_a": list(worst), "worst_seed": 7,
                 "worst_carry_lsb": -2.5, "carry_sigma_lsb": 15.0},
        "tdc": {"delta_s": 6.5e-12, "thresholds_s": [6.5e-12 * (level - 8.5) for level in range(1, 17)],
                "extrapolated": 6},
    }


def write(tmp_path, content, name="fit.json"):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# Tables

def test_table_follows_the_line_and_a_planted_carry(tmp_path):
    nominal = BASE_A + LSB_A * CODES + np.where(CODES >= CARRY, CARRY_A, 0.0)
    found = fit.load(write(tmp_path, record(nominal)))
    for band in (0, 9, 15):
        table = fit.oscillator_table(found, band)
        assert table.shape == (fit.CODES,)
        assert np.allclose(table, line_hz(band, nominal), rtol=0, atol=1e-3)
        step = table[CARRY] - table[CARRY - 1]
        assert step == pytest.approx(HZ_PER_A * (LSB_A + CARRY_A), rel=1e-6)
        assert step < 0


def test_table_extrapolates_past_the_measured_codes(tmp_path):
    content = record()
    for entry in content["bands"]:
        entry["codes"] = [256, 512, 768]
        entry["hz"] = list(line_hz(entry["band"], BASE_A + LSB_A * np.array([256, 512, 768])))
    found = fit.load(write(tmp_path, content))
    table = fit.oscillator_table(found, 3)
    assert table[0] == pytest.approx(line_hz(3, BASE_A), rel=1e-12)
    assert table[1023] == pytest.approx(line_hz(3, BASE_A + 1023 * LSB_A), rel=1e-12)


def test_worst_draw_meets_the_nominal_ends_and_keeps_its_step(tmp_path):
    nominal = BASE_A + LSB_A * CODES
    worst = 1.2e-3 + 0.9 * LSB_A * CODES + np.where(CODES >= CARRY, CARRY_A, 0.0)
    found = fit.load(write(tmp_path, record(nominal, worst)))
    mapped = fit.currents(found, "worst")
    assert mapped[0] == pytest.approx(nominal[0], rel=1e-12)
    assert mapped[-1] == pytest.approx(nominal[-1], rel=1e-12)
    scale = (nominal[-1] - nominal[0]) / (worst[-1] - worst[0])
    assert mapped[CARRY] - mapped[CARRY - 1] == pytest.approx((0.9 * LSB_A + CARRY_A) * scale, rel=1e-6)
    table = fit.oscillator_table(found, 2, draw="worst")
    assert table[CARRY] - table[CARRY - 1] == pytest.approx(HZ_PER_A * (0.9 * LSB_A + CARRY_A) * scale, rel=1e-6)
    assert table[0] == pytest.approx(fit.oscillator_table(found, 2)[0], rel=1e-12)
    with pytest.raises(ValueError):
        fit.oscillator_table(found, 2, draw="best")


def test_accessors(tmp_path):
    found = fit.load(write(tmp_path, record()))
    assert fit.proportional_hz(found, 0) == pytest.approx(-180e3)
    assert fit.proportional_hz(found, 15) == pytest.approx(-105e3)
    assert fit.proportional_banks(found, 0) == pytest.approx((-200e3, -160e3))
    assert fit.proportional_banks(found, 15) == pytest.approx((-125e3, -85e3))
    assert fit.thresholds(found)[0] == pytest.approx(-7.5 * 6.5e-12)
    middle = fit.mid_code_hz(found)
    assert middle.shape == (fit.BANDS,)
    assert middle[4] == pytest.approx(line_hz(4, BASE_A + 512 * LSB_A), rel=1e-12)
    with pytest.raises(ValueError):
        fit.oscillator_table(found, 16)


# Loader

def test_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(fit.FitError, match="no such"):
        fit.load(tmp_path / "absent.json")
    with pytest.raises(fit.FitError, match="empty"):
        fit.load(write(tmp_path, "  \n"))
    with pytest.raises(fit.FitError, match="not valid JSON"):
        fit.load(write(tmp_path, json.dumps(record())[:-40]))
    with pytest.raises(fit.FitError, match="object"):
        fit.load(write(tmp_path, "[1, 2]"))


def spoilt(change):
    content = record()
    change(content)
    return content


@pytest.mark.parametrize("change, key", [
    (lambda c: c.pop("tdc"), "tdc: missing"),
    (lambda c: c["idac"].pop("worst_seed"), "idac.worst_seed: missing"),
    (lambda c: c["bands"].pop(), "bands: holds 15"),
    (lambda c: c["idac"]["nominal_a"].pop(), "idac.nominal_a: holds 1023"),
    (lambda c: c["tdc"]["thresholds_s"].append(1e-10), "tdc.thresholds_s: holds 17"),
    (lambda c: c["bands"][3]["hz"].pop(), r"bands\[3\].hz: holds 4"),
    (lambda c: c["tdc"]["thresholds_s"].reverse(), "tdc.thresholds_s: does not increase"),
    (lambda c: c["bands"][5]["hz"].reverse(), r"bands\[5\].hz: does not increase"),
    (lambda c: c["bands"][5]["codes"].reverse(), r"bands\[5\].codes: does not increase"),
    (lambda c: c["bands"][2].update(band=3), r"bands\[2\].band"),
    (lambda c: c["proportional"][1].update(hz_per_code="fast"), r"proportional\[1\].hz_per_code"),
    (lambda c: c["proportional"][1].pop("remove_hz_per_code"), r"proportional\[1\].remove_hz_per_code: missing"),
    (lambda c: c["idac"].update(carry_sigma_lsb=-1.0), "idac.carry_sigma_lsb"),
    (lambda c: c["idac"].update(worst_a=c["idac"]["worst_a"][::-1]), "idac.worst_a: does not rise"),
    (lambda c: c["tdc"].update(delta_s=-6.5e-12), "tdc.delta_s"),
    (lambda c: c["tdc"].update(resolution_s=0.0), "tdc.resolution_s"),
    (lambda c: c["tdc"].update(resolution_s="fine"), "tdc.resolution_s"),
    (lambda c: c.update(made_by="benches/loop.py"), "made_by"),
    (lambda c: c.update(vdd="0.7"), "vdd"),
])
def test_inconsistent_files_fail(tmp_path, change, key):
    with pytest.raises(fit.FitError, match=key):
        fit.load(write(tmp_path, spoilt(change)))


def test_threshold_resolution_is_kept_and_optional(tmp_path):
    # a fit made before the thresholds were bisected has no resolution, and loads as before
    assert fit.load(write(tmp_path, record())).resolution_s is None
    found = fit.load(write(tmp_path, spoilt(lambda c: c["tdc"].update(resolution_s=0.19e-12))))
    assert found.resolution_s == 0.19e-12


def test_non_finite_values_fail(tmp_path):
    text = json.dumps(record()).replace('"delta_s": 6.5e-12', '"delta_s": NaN')
    with pytest.raises(fit.FitError, match="tdc.delta_s"):
        fit.load(write(tmp_path, text))
    content = record()
    content["idac"]["nominal_a"][100] = float("inf")
    with pytest.raises(fit.FitError, match=r"idac.nominal_a\[100\]"):
        fit.load(write(tmp_path, json.dumps(content)))


def test_error_names_the_file(tmp_path):
    path = write(tmp_path, spoilt(lambda c: c.pop("bands")), name="corner_fit.json")
    with pytest.raises(fit.FitError, match="corner_fit.json: bands: missing"):
        fit.load(path)


# The bench's readings

def test_thresholds_from_a_sweep_and_extrapolation():
    model = bench()
    delta, centre = 6.0e-12, 1.0e-12
    true = centre + delta * (np.arange(1, 17) - 8.5)
    offsets = np.arange(-30e-12, 30.1e-12, 2.5e-12)
    ones = [int(np.sum(offset >= true)) for offset in offsets]
    found, extrapolated = model.tdc_thresholds(offsets, ones, delta)
    assert len(found) == 16
    bracketed = [level for level in range(1, 17) if min(ones) < level <= max(ones)]
    assert extrapolated == 16 - len(bracketed)
    assert extrapolated > 0
    assert np.max(np.abs(np.array(found) - true)) <= 1.25e-12 + 1e-18
    # a level outside the sweep is the nearest bracketed one moved by Delta a level
    assert found[0] == pytest.approx(found[bracketed[0] - 1] - (bracketed[0] - 1) * delta)
    assert found[15] == pytest.approx(found[bracketed[-1] - 1] + (16 - bracketed[-1]) * delta)


def test_thresholds_fail_on_bad_sweeps():
    model = bench()
    offsets = [-5e-12, 0.0, 5e-12]
    with pytest.raises(tdc.MeasurementError):
        model.tdc_thresholds(offsets, [9, 8, 7], 6e-12)
    with pytest.raises(tdc.MeasurementError):
        model.tdc_thresholds(offsets, [8, 8, 8], 6e-12)
    with pytest.raises(tdc.MeasurementError):
        model.tdc_thresholds(offsets, [7, 8, 9], -6e-12)
    with pytest.raises(tdc.MeasurementError):
        model.tdc_thresholds(offsets, [7, 8], 6e-12)


def test_worst_draw_is_the_lowest_carry_in_either_order():
    model = bench()
    pairs = [(0, 1), (31, 32), (63, 64)]

    def draw(step_31, step_63, first=1.0):
        return {0: 0.0, 1: first, 31: 10.0, 32: 10.0 + step_31, 63: 20.0, 64: 20.0 + step_63}

    low, high = draw(-4.0, 1.0, first=-9.0), draw(0.5, -2.0)
    assert model.worst_draw({1: low, 2: high}, pairs) == (1, -4.0)
    assert model.worst_draw({1: high, 2: low}, pairs) == (2, -4.0)
    # (0, 1) is not a carry, so its low step does not count
    seed, step = model.worst_draw({3: draw(1.0, 1.0, first=-50.0), 4: draw(0.9, 1.0)}, pairs)
    assert seed == 4 and step == pytest.approx(0.9)
    with pytest.raises(idac.MeasurementError):
        model.worst_draw({}, pairs)
    with pytest.raises(idac.MeasurementError):
        model.worst_draw({1: {0: 0.0, 1: 1.0, 31: 2.0}}, pairs)


def test_full_table_needs_every_code_once():
    model = bench()
    halves = [{code: float(code) for code in range(512)}, {code: float(code) for code in range(512, 1024)}]
    assert model.full_table(halves) == [float(code) for code in range(1024)]
    with pytest.raises(idac.MeasurementError, match="code 700"):
        model.full_table([halves[0], {code: 1.0 for code in range(512, 1024) if code != 700}])
    with pytest.raises(idac.MeasurementError, match="twice"):
        model.full_table(halves + [{5: 1.0}])


def test_idac_values_are_read_and_a_stalled_bias_fails():
    model = bench()
    text = "i_0 = 1.5e-03\ng_0 = 4.4e-01\ni_1 = 1.5008e-03\ng_1 = 4.4e-01\nstatics_done = 1\n"
    assert model.read_currents(text, [0, 1]) == {0: 1.5e-3, 1: 1.5008e-3}
    with pytest.raises(Exception, match="i_1"):
        model.read_currents(text.replace("i_1 = 1.5008e-03\n", ""), [0, 1])
    with pytest.raises(Exception, match="statics_done"):
        model.read_currents(text.replace("statics_done = 1\n", ""), [0, 1])
    with pytest.raises(Exception, match="bias is not running"):
        model.read_currents(text.replace("g_1 = 4.4e-01", "g_1 = 0.05"), [0, 1])


def test_idac_deck_sets_each_code_and_skips_plain_newton():
    model = bench()
    codes = [0, 31, 32, 1023, 5]
    text = model.idac_deck("header.spice", "cells.spice", 0.7, "run", codes)
    lines = text.splitlines()
    control = lines.index(".control")
    assert ".options noopiter" in lines[:control]

    # replay the alters and read the levels that each operating point sees
    levels = {bit: 0.0 for bit in dco.integral_bits(0)}
    seen = []
    for line in lines[control + 1:]:
        words = line.split()
        if words[:1] == ["alter"]:
            levels[words[1][1:]] = float(words[-1])
        elif words == ["op"]:
            seen.append(dict(levels))
    assert len(seen) == len(codes)
    for code, found in zip(codes, seen):
        assert found == {bit: 0.7 * level for bit, level in dco.integral_bits(code).items()}, code
    assert sum(line.startswith("print i_") for line in lines) == len(codes)
    with pytest.raises(ValueError):
        model.idac_deck("header.spice", "cells.spice", 0.7, "run", [0, 1024])


def proportional_rows(model, band, middle, offsets, drift=2e3):
    """The readings at code 512 in the plan's order for the band, the ring drifting by `drift` Hz
    a window."""
    return [(band, 512, code, middle + offsets(code) + drift * window)
            for window, code in enumerate(model.proportional_sequence(band))]


def weak_top(band):
    """Bit 5 of the add bank at 0.65 of its weight in band 2 and 0.85 in band 10."""
    weak = {2: 0.65, 10: 0.85}.get(band, 0.75)
    return lambda p: -150e3 * (weak * p if p == 32 else p)


def tuning_readings(model, offsets=weak_top):
    readings = []
    for band in range(dco.BANDS):
        for code in model.TUNING_CODES:
            if code != 512:
                readings.append((band, code, 0, 5e9 + 1e6 * code - 1e8 * band))
        readings += proportional_rows(model, band, 5e9 + 512e6 - 1e8 * band, offsets(band))
    return readings


def test_tuning_tables_and_the_proportional_sign():
    model = bench()
    assert model.BIT_BANDS == (2, 10)
    readings = tuning_readings(model)
    bands, proportional = model.tuning_tables(readings)
    assert bands[7]["codes"] == list(model.TUNING_CODES)
    assert bands[7]["hz"][2] == pytest.approx(5e9 + 512e6 - 7e8)
    # the drift drops out of every step read bit by bit
    assert proportional[2]["remove_hz_per_code"] == pytest.approx(-150e3, rel=1e-9)
    assert proportional[2]["add_hz_per_code"] == pytest.approx(-0.65 * 150e3, rel=1e-9)
    assert proportional[2]["hz_per_code"] == pytest.approx(-1.65 / 2 * 150e3, rel=1e-9)
    bits = proportional[2]["bits"]
    assert bits["read"] is True
    assert bits["add_hz"] == pytest.approx([-150e3 * (1 << k) * (0.65 if k == 5 else 1) for k in range(6)], rel=1e-9)
    assert bits["remove_hz"] == pytest.approx([150e3 * (1 << k) for k in range(6)], rel=1e-9)
    # and out of the step from -32 to +32 in a band read there alone; its bits take their shape
    # from bands 2 and 10, here halfway between them
    assert proportional[6]["hz_per_code"] == pytest.approx(-1.75 / 2 * 150e3, rel=1e-9)
    shaped = proportional[6]["bits"]
    assert shaped["read"] is False
    # (at +-32 alone the add step carries two windows of the drift, which the sum takes out)
    top = -0.75 * 32 * 150e3 + 2 * 2e3
    halfway = [(1 << k) / 2 * (1 / 0.65 + 1 / 0.85) / 32 if k < 5 else 1 for k in range(6)]
    assert shaped["add_hz"] == pytest.approx([top * share for share in halfway], rel=1e-6)
    # outside the two bands the shape is the nearer one's
    assert proportional[14]["bits"]["add_hz"][0] == pytest.approx(top / (0.85 * 32), rel=1e-6)
    with pytest.raises(ValueError, match="band 4 has 0 readings at code 768"):
        model.tuning_tables([row for row in readings if row[:3] != (4, 768, 0)])
    with pytest.raises(ValueError, match="band 0 has 2 readings at code 0"):
        model.tuning_tables(readings + readings[:1])
    with pytest.raises(ValueError, match="does not hold"):
        model.tuning_tables(readings + [(2, 300, 4, 5e9)])
    with pytest.raises(ValueError, match="band 15: the proportional readings"):
        model.tuning_tables(readings[:-1])
    with pytest.raises(ValueError, match="read"):
        model.tuning_tables(readings[:-1] + [readings[-1][:3] + (float("nan"),)])
    # a bit band read at +-32 alone, or another band read bit by bit, is not the plan
    short_two = [row for row in readings if not (row[0] == 2 and row[1] == 512)]
    short_two += [(2, 512, code, 5e9) for code in pdac.SHORT]
    with pytest.raises(ValueError, match="band 2: the proportional readings"):
        model.tuning_tables(short_two)


def test_tuning_plan_keeps_steps_small():
    model = bench()
    windows = model.tuning_plan([4, 5])
    settings = [(window.band, window.code, window.pcode) for window in windows]
    assert len(settings) == 2 * (len(model.TUNING_CODES) - 1 + len(pdac.SHORT))
    assert [pcode for band, code, pcode in settings if (band, code) == (5, 512)] == list(pdac.SHORT)
    bits = model.tuning_plan([2])
    assert [window.pcode for window in bits if window.code == 512] == list(pdac.SEQUENCE)
    for before, after in zip(windows[:-1], windows[1:]):
        assert abs(after.code - before.code) <= 256
        assert after.band == before.band or after.code == before.code
        if after.band != before.band:
            assert after.settle == model.BAND_SETTLE
    groups = model.tuning_groups()
    assert sorted(band for group in groups for band in group) == list(range(dco.BANDS))


def test_subcircuits_picks_the_named_cells():
    model = bench()
    text = (".subckt ring a b\nN1 a b 0 0 nmos_lvt\n.ends ring\n.subckt bias vdd vss\nN2 vdd vss 0 0 nmos_lvt\n.ends bias\n"
            ".subckt idac vdd\nN3 vdd 0 0 0 nmos_lvt\n.ends idac\n")
    picked = model.subcircuits(text, ["bias", "idac"])
    assert "ring" not in picked and "N2" in picked and "N3" in picked
    with pytest.raises(Exception, match="tdc"):
        model.subcircuits(text, ["bias", "tdc"])
    with pytest.raises(Exception, match="no .ends"):
        model.subcircuits(".subckt bias a\nN1 a a 0 0 nmos_lvt\n", ["bias"])


def test_fit_file_round_trip(tmp_path):
    model = bench()
    content = record()
    measured = {key: copy.deepcopy(content[key]) for key in ("bands", "proportional", "idac", "tdc")}
    path = tmp_path / "model_fit.json"
    model.write_fit(path, "ss_hot", 0.665, 125.0, measured)
    found = fit.load(path)
    assert (found.corner, found.vdd, found.temp) == ("ss_hot", 0.665, 125.0)
    assert found.worst_seed == 7 and found.extrapolated == 6


def test_carry_sigma_takes_the_largest_unary_carry():
    model = bench()
    pairs = [(15, 16), (31, 32), (63, 64)]
    first = {15: 0.0, 16: 1.0, 31: 0.0, 32: 1.0, 63: 0.0, 64: 1.0}
    second = {15: 0.0, 16: 10.0, 31: 0.0, 32: 3.0, 63: 0.0, 64: 1.0}
    # the binary carry 15 to 16 spreads most but is not a unary carry
    assert model.carry_sigma({1: first, 2: second}, pairs, 1.0) == pytest.approx(2 ** 0.5)
    assert model.carry_sigma({2: second, 1: first}, pairs, 0.5) == pytest.approx(2 * 2 ** 0.5)
    with pytest.raises(Exception, match="no unary carry"):
        model.carry_sigma({1: first, 2: second}, [(15, 16)], 1.0)


def realistic(content, hz_per_code=0.9e6):
    """The record's bands with the ring's own step, about 0.03% a code at 3 GHz."""
    nominal = np.asarray(content["idac"]["nominal_a"])
    for entry in content["bands"]:
        band = entry["band"]
        entry["hz"] = list(BAND_HZ[band] + hz_per_code / LSB_A * (nominal[MEASURED] - BASE_A))
    return content


def test_run_model_on_a_clean_fit(tmp_path):
    from hakea import model
    figures = bench().run_model(fit.load(write(tmp_path, realistic(record()))))
    assert 3.5 < figures["own_trim_bandwidth_min_mhz"] <= figures["own_trim_bandwidth_max_mhz"] < 4.5
    assert figures["own_trim_peaking_db"] < 2
    assert "bandwidth_min_mhz" not in figures and "peaking_db" not in figures
    assert figures["msb_change_peak_code"] == 8
    assert figures["carry_3sigma_lsb"] == pytest.approx(45.0)
    assert isinstance(model.RATIOS, range)


def test_run_model_fails_where_the_steps_break_the_trim(tmp_path):
    from hakea import model
    nominal = BASE_A + LSB_A * CODES
    # steps of +7 and -5 LSB in turn: a one-code step ramps too fast for the TDC at any word
    steps = np.where(CODES[:-1] % 2 == 0, 7.0, -5.0) * LSB_A
    content = realistic(record(nominal=nominal))
    content["idac"]["worst_a"] = list(nominal[0] + np.concatenate([[0.0], np.cumsum(steps)]))
    with pytest.raises(model.TrimError, match="N = 12 with the worst DAC steps"):
        bench().run_model(fit.load(write(tmp_path, content)))


# Ring noise weighting in the model bench

def test_ring_weighting_by_device_with_the_vring_side():
    # an NMOS pulls n1 in the first half of the cycle, a PMOS from vring in the second, where
    # n1's sensitivity has the other sign; vring's sensitivity is flat
    from hakea import devnoise, isf, phasenoise
    points, h_edge, h_vring, k = 16, 2e12, 5e12, 4e-17
    grid = np.arange(64) / 64
    found_isf = isf.Isf(frequency_hz=6e9, charge=1e-15, phases=grid, h=np.where(grid < 0.5, h_edge, -h_edge),
                        h_by_signal=None, advance=None, node_spread=0.0, linearity=[], doubled_phases=[], samples=(),
                        node_lags=(2 / 3, 1 / 3), vring_phases=grid, vring_h=np.full(64, h_vring))
    phases = (np.arange(points) + 0.5) / points
    first = phases < 0.5
    flicker = np.zeros((points, 2, 4))
    flicker[first, 0, 0] = k
    flicker[~first, 1, 0] = k
    flicker[~first, 1, 3] = k
    correlation = np.array([[1.0, 0, 0, 0], [1.0, 0, 0, -1.0]])
    noise = devnoise.RingNoise(phases, ("xring.nn1", "xring.np1"), ("ring", "ring"), correlation, correlation,
                               np.zeros_like(flicker), flicker, 0.0)

    checks = bench().weighting_check(found_isf, noise)
    scale = (2 * np.pi) ** 2
    nmos = (h_edge * np.sqrt(k) / 2) ** 2
    assert checks["device by device with vring"].flicker == pytest.approx(
        (nmos + ((h_edge + h_vring) * np.sqrt(k) / 2) ** 2) / scale, rel=1e-9)
    assert checks["device by device at n1 to n3"].flicker == pytest.approx(2 * nmos / scale, rel=1e-9)
    assert checks["by block at n1 to n3"].flicker < 1e-9 * nmos / scale
    sources = bench().ring_sources(found_isf, noise)
    assert list(sources) == ["ring"]
    assert sources["ring"] == checks["device by device with vring"]
    assert isinstance(sources["ring"], phasenoise.Ring)


# TDC mismatch draws

def draws_record(offsets=None):
    content = record()
    content["tdc"]["draws"] = {"levels": [7, 8, 9, 10], "resolution_s": 0.24e-12, "seeds": [1, 2],
                               "offsets_s": offsets or [[-10.0e-12, -3.0e-12, 3.5e-12, 10.0e-12],
                                                        [-9.0e-12, -3.5e-12, 2.5e-12, 9.5e-12]]}
    return content


def test_drawn_thresholds_move_with_the_nearest_measured_level():
    nominal = np.array([6.5e-12 * (level - 8.5) for level in range(1, 17)])
    drawn = fit.drawn_thresholds(nominal, {8: -2.0e-12, 9: 4.0e-12})
    # levels 8 and 9 as measured; 1 to 7 move by level 8's +1.25 ps, 10 to 16 by level 9's +0.75 ps
    assert drawn[7] == pytest.approx(-2.0e-12) and drawn[8] == pytest.approx(4.0e-12)
    assert drawn[0] == pytest.approx(nominal[0] + 1.25e-12)
    assert drawn[6] == pytest.approx(nominal[6] + 1.25e-12)
    assert drawn[15] == pytest.approx(nominal[15] + 0.75e-12)
    # code 0's width is 6 ps, not the nominal 6.5
    assert drawn[8] - drawn[7] == pytest.approx(6.0e-12)


def test_drawn_thresholds_fail_on_bad_input():
    nominal = np.array([6.5e-12 * (level - 8.5) for level in range(1, 17)])
    with pytest.raises(ValueError, match="at least one"):
        fit.drawn_thresholds(nominal, {})
    with pytest.raises(ValueError, match="level 17"):
        fit.drawn_thresholds(nominal, {17: 0.0})
    with pytest.raises(ValueError, match="finite"):
        fit.drawn_thresholds(nominal, {8: float("nan")})
    with pytest.raises(ValueError, match="16 finite"):
        fit.drawn_thresholds(nominal[:15], {8: 0.0})
    with pytest.raises(ValueError, match="do not rise"):
        fit.drawn_thresholds(nominal, {8: 5.0e-12, 9: 4.0e-12})


def test_draws_round_trip_and_a_fit_without_them_has_none(tmp_path):
    found = fit.load(write(tmp_path, draws_record()))
    assert found.draw_resolution_s == 0.24e-12
    assert [seed for seed, _ in found.draws] == [1, 2]
    assert found.draws[1][1] == {7: -9.0e-12, 8: -3.5e-12, 9: 2.5e-12, 10: 9.5e-12}
    drawn = fit.tdc_draws(found)
    assert [seed for seed, _ in drawn] == [1, 2]
    assert drawn[0][1][8] - drawn[0][1][7] == pytest.approx(6.5e-12)
    assert drawn[1][1][8] - drawn[1][1][7] == pytest.approx(6.0e-12)

    bare = fit.load(write(tmp_path, record(), name="bare.json"))
    assert bare.draws is None
    with pytest.raises(fit.FitError, match="no TDC mismatch draws"):
        fit.tdc_draws(bare)


@pytest.mark.parametrize("change, key", [
    (lambda d: d.pop("seeds"), "tdc.draws.seeds: missing"),
    (lambda d: d.update(seeds=[1, 1]), "holds a seed twice"),
    (lambda d: d.update(seeds=[]), "tdc.draws.seeds"),
    (lambda d: d["offsets_s"].pop(), "one list of offsets a seed"),
    (lambda d: d["offsets_s"][0].pop(), r"tdc.draws.offsets_s\[0\]: holds 3"),
    (lambda d: d["offsets_s"][1].reverse(), r"tdc.draws.offsets_s\[1\]: does not increase"),
    (lambda d: d.update(levels=[7, 8, 9, 17]), r"tdc.draws.levels\[3\]"),
    (lambda d: d.update(resolution_s=-1e-13), "tdc.draws.resolution_s"),
])
def test_garbled_draws_fail(tmp_path, change, key):
    content = draws_record()
    change(content["tdc"]["draws"])
    with pytest.raises(fit.FitError, match=key):
        fit.load(write(tmp_path, content))
