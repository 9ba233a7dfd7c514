"""The loop through a temperature ramp: known drifts, the kernel against the logic's reference, and bad osc readings."""

import json
from pathlib import Path

import numpy as np
import pytest

from hakea import fit, ramp

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CENTRE_HZ = 6e9
HZ_PER_CODE = 3e6
MEASURED = [0, 256, 512, 768, 1023]
STEP_S = 6.5e-12


def band_hz(band, code):
    return (CENTRE_HZ + HZ_PER_CODE * (code - 512)) / (1 + 0.2 * band)


def linear_fit(folder):
    """Bands linear in code, fitted at the cold end, band 0 at 6 GHz at mid code."""
    nominal = 1e-3 + 1e-6 * np.arange(fit.CODES)
    record = {
        "made_by": fit.MADE_BY, "corner": "tt", "vdd": 0.7, "temp": ramp.COLD,
        "bands": [{"band": band, "codes": MEASURED, "hz": [band_hz(band, code) for code in MEASURED]}
                  for band in range(fit.BANDS)],
        "proportional": [{"band": band, "code": 512, "hz_per_code": -225e3, "add_hz_per_code": -200e3,
                          "remove_hz_per_code": -250e3} for band in range(fit.BANDS)],
        "idac": {"vring": 0.38, "nominal_a": list(nominal), "worst_a": list(2 * nominal), "worst_seed": 3,
                 "worst_carry_lsb": 0.5, "carry_sigma_lsb": 0.2},
        "tdc": {"delta_s": STEP_S, "thresholds_s": [STEP_S * (level - 8.5) for level in range(1, 17)],
                "extrapolated": 0},
    }
    path = Path(folder) / "fit_linear.json"
    path.write_text(json.dumps(record))
    return fit.load(path)


def drift_record(low_gain, high_gain=None):
    """Readings at the cold end from the linear bands, and at the hot end scaled by the gains."""
    high_gain = low_gain if high_gain is None else high_gain
    low = [band_hz(band, 0) for band in range(fit.BANDS)]
    high = [band_hz(band, 1023) for band in range(fit.BANDS)]
    return {"made_by": ramp.MADE_BY, "corner": "tt", "vdd": 0.7, "res_scale": 1.0, "commit": "0000000",
            "spice_tree": "0000000", "date": "2026-12-23",
            "ends": [{"temp": ramp.COLD, "low_hz": low, "high_hz": high},
                     {"temp": ramp.HOT, "low_hz": [hz * low_gain for hz in low],
                      "high_hz": [hz * high_gain for hz in high]}]}


def write(folder, name, record):
    path = Path(folder) / name
    path.write_text(json.dumps(record))
    return path


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("ramp")


@pytest.fixture(scope="module")
def linear(folder):
    return linear_fit(folder)


def drift(folder, low_gain, high_gain=None):
    return ramp.load(write(folder, f"drift_{low_gain}_{high_gain}.json", drift_record(low_gain, high_gain)))


# Temperature profile

def test_profile_takes_the_stated_rate():
    marks, temps = ramp.profile(-40.0, 125.0, 10.0, 1000, dwell=2048)
    ramp_cycles = 165 / 10.0 * 1e-3 * 250e6
    assert list(marks) == [0, 3048, 3048 + ramp_cycles, 3048 + 2 * ramp_cycles, 5096 + 2 * ramp_cycles]
    assert list(temps) == [-40.0, -40.0, 125.0, -40.0, -40.0]
    assert ramp._temperature(3048 + int(ramp_cycles) // 4, marks, temps) == pytest.approx(1.25)
    assert ramp._temperature(3048 + 3 * int(ramp_cycles) // 2, marks, temps) == pytest.approx(42.5)
    with pytest.raises(ValueError):
        ramp.profile(-40.0, 125.0, 0.0, 1000)


def test_readings_are_linear_in_temperature(folder):
    found = drift(folder, 1.2, 1.1)
    low, high = found.reading(42.5)
    assert low[0] == pytest.approx(band_hz(0, 0) * 1.1)
    assert high[3] == pytest.approx(band_hz(3, 1023) * 1.05)
    heated = found.drift_pct(ramp.HOT, ramp.COLD)
    assert heated[0, 0] == pytest.approx(20.0) and heated[0, 1] == pytest.approx(10.0)
    assert found.drift_pct(ramp.COLD, ramp.HOT)[0, 0] == pytest.approx(100 * (1 / 1.2 - 1))


# The loop through the ramp

def test_zero_drift_holds_lock_and_word(linear, folder):
    # 5.75 GHz rests at word 428.7 in band 0, clear of a whole code
    result = ramp.ramp(linear, drift(folder, 1.0), 23, ramp.COLD, ramp.HOT, rate=1000.0)
    assert result.held
    assert result.band == 0
    assert result.word_low == result.word_high == result.word


def test_known_drift_moves_the_word_by_its_prediction(linear, folder):
    # 1% faster everywhere at the hot end: at 6 GHz the band needs 6e9 * (1/1.01 - 1) / 3 MHz fewer codes
    result = ramp.ramp(linear, drift(folder, 1.01), 24, ramp.COLD, ramp.HOT, rate=1000.0)
    shift = CENTRE_HZ * (1 / 1.01 - 1) / HZ_PER_CODE
    assert result.held
    assert abs(result.word_low - (result.word + shift)) <= 1.5
    assert result.word_high <= result.word + 1


def test_drift_at_one_code_end_moves_the_word_less(linear, folder):
    # 1% at code 1023 only: near mid code about half of it, by the DAC's current there
    result = ramp.ramp(linear, drift(folder, 1.0, 1.01), 24, ramp.COLD, ramp.HOT, rate=1000.0)
    shift = CENTRE_HZ * (1 / 1.005 - 1) / HZ_PER_CODE
    assert result.held
    assert abs(result.word_low - (result.word + shift)) <= 1.5


def test_cooling_moves_the_word_up(linear, folder):
    result = ramp.ramp(linear, drift(folder, 1 / 1.01), 24, ramp.COLD, ramp.HOT, rate=1000.0)
    shift = CENTRE_HZ * (1.01 - 1) / HZ_PER_CODE
    assert result.held
    assert abs(result.word_high - (result.word + shift)) <= 1.5
    assert result.word_low >= result.word - 1


def test_loss_at_the_end_zone_and_relock(linear, folder):
    result = ramp.ramp(linear, drift(folder, 1.4), 24, ramp.COLD, ramp.HOT, rate=100.0)
    assert not result.held
    first = result.losses[0]
    assert first.leg == "out" and first.cause == ramp.CAUSES[ramp.WORD_AT_END]
    assert first.word <= 20 and result.word_low <= 20
    assert first.relock is not None and first.relock_band > result.band
    # linear in temperature: 1 + 0.4 x = 6e9 / (6e9 - 492 * 3e6) at the loss
    expected = ramp.COLD + 165 * (CENTRE_HZ / (CENTRE_HZ - 492 * HZ_PER_CODE) - 1) / 0.4
    assert first.temp == pytest.approx(expected, abs=1.0)


def edge_fit(folder, linear):
    """The linear set with band 0 flattened so that 6 GHz rests at word 42, near the low end zone."""
    record = json.loads(Path(linear.path).read_text())
    record["bands"][0]["hz"] = [5.97e9, 6.15e9, 6.25e9, 6.35e9, 6.5e9]
    for entry in record["bands"][1:]:
        entry["hz"] = [hz * 6.25 / 6.0 for hz in entry["hz"]]
    return fit.load(write(folder, "fit_edge.json", record))


def test_kernel_matches_the_logic_reference(linear, folder):
    # a loss in the end zone and a relock in the next band
    near_end = edge_fit(folder, linear)
    found = drift(folder, 1.1)
    fast = ramp.ramp(near_end, found, 24, ramp.COLD, -20.0, rate=200.0)
    slow = ramp.ramp(near_end, found, 24, ramp.COLD, -20.0, rate=200.0, fast=False)
    assert fast.word == 42 and fast.losses and fast.losses[0].relock_band == 1
    assert fast == slow

    # the TDC at its end code when the ramp outruns the loop, then three failed attempts
    found = drift(folder, 1.4)
    fast = ramp.ramp(linear, found, 24, ramp.COLD, ramp.HOT, rate=2000.0)
    slow = ramp.ramp(linear, found, 24, ramp.COLD, ramp.HOT, rate=2000.0, fast=False)
    assert fast.losses[0].cause == ramp.CAUSES[ramp.ERROR_AT_END] and fast.parked
    assert fast == slow


# Osc bench readings

def bands_csv(folder, name, lines):
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = ["band,code_0_ghz,code_1023_ghz"] + [f"{band},{2.0 - 0.05 * band:.4f},{3.0 - 0.05 * band:.4f}"
                                             for band in range(16)]


def test_bands_read(folder):
    low, high = ramp.read_bands(bands_csv(folder, "good.csv", GOOD))
    assert low[0] == pytest.approx(2.0e9) and high[15] == pytest.approx(2.25e9)


@pytest.mark.parametrize("lines", [
    [],
    ["band,low,high"] + GOOD[1:],
    GOOD[:-1],
    GOOD[:5] + ["4,two,3.0"] + GOOD[6:],
    GOOD[:5] + ["4,-1.0,3.0"] + GOOD[6:],
    GOOD[:5] + ["4,3.1,3.0"] + GOOD[6:],
    GOOD[:5] + ["5,1.8,2.8"] + GOOD[6:],
    GOOD[:5] + ["4,nan,3.0"] + GOOD[6:],
])
def test_garbled_bands_fail(folder, lines):
    with pytest.raises(ramp.DriftError):
        ramp.read_bands(bands_csv(folder, "bad.csv", lines))


def test_missing_readings_fail(folder):
    with pytest.raises(ramp.DriftError):
        ramp.read_bands(Path(folder) / "none.csv")
    with pytest.raises(ramp.DriftError):
        ramp.load(Path(folder) / "none.json")
    with pytest.raises(ramp.DriftError):
        ramp.collect(Path(folder) / "no_run", Path(folder) / "no_run", "0000000", "0000000", "2026-12-23")


def test_collect_checks_the_conditions(folder):
    runs = []
    for name, condition in (("cold", "tt_res_scale_1.0_temp_-40.0_vdd_0.7"),
                            ("hot", "tt_res_scale_1.0_temp_125.0_vdd_0.7"),
                            ("other", "tt_res_scale_1.0_temp_125.0_vdd_0.665")):
        where = Path(folder) / name / "spec" / "osc" / condition
        where.mkdir(parents=True)
        bands_csv(where, "osc_bands.csv", GOOD)
        runs.append(Path(folder) / name)
    record = ramp.collect(runs[0], runs[1], "0000000", "0000000", "2026-12-23")
    assert [end["temp"] for end in record["ends"]] == [ramp.COLD, ramp.HOT]
    with pytest.raises(ramp.DriftError):
        ramp.collect(runs[0], runs[2], "0000000", "0000000", "2026-12-23")
    with pytest.raises(ramp.DriftError):
        ramp.collect(runs[1], runs[0], "0000000", "0000000", "2026-12-23")


def garble(record, change):
    change(record)
    return record


@pytest.mark.parametrize("change", [
    lambda record: record.update(made_by="someone"),
    lambda record: record.pop("ends"),
    lambda record: record["ends"].pop(),
    lambda record: record["ends"][1].update(temp=100.0),
    lambda record: record["ends"][0]["low_hz"].pop(),
    lambda record: record["ends"][0]["high_hz"].__setitem__(3, "fast"),
    lambda record: record["ends"][1]["low_hz"].__setitem__(2, -1.0),
    lambda record: record["ends"][1]["high_hz"].__setitem__(2, 1.0),
])
def test_garbled_record_fails(folder, change):
    path = write(folder, "garbled.json", garble(drift_record(1.1), change))
    with pytest.raises(ramp.DriftError):
        ramp.load(path)


def test_not_json_fails(folder):
    path = Path(folder) / "text.json"
    path.write_text("band,code_0_ghz\n")
    with pytest.raises(ramp.DriftError):
        ramp.load(path)


def test_temperature_outside_the_readings_fails(linear, folder):
    with pytest.raises(ramp.DriftError):
        ramp.ramp(linear, drift(folder, 1.1), 24, ramp.COLD, 150.0)


def test_committed_records_load():
    for path in sorted(CASES.glob("drift_*.json")):
        found = ramp.load(path)
        assert found.corner in path.stem
