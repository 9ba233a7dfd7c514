"""The plant: DIV drift, prescaler count, TDC samples against the model, cycle slips and its checks."""

import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from hakea import coldstart, fit, model, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIT_TT = CASES / "fit_tt.json"
PERIOD = plant.PERIOD

# linear fitted set
CENTRE_HZ = 6e9
HZ_PER_CODE = 3e6
ADD_HZ = -200e3
REMOVE_HZ = -250e3
STEP_S = 6.5e-12
MEASURED = [0, 256, 512, 768, 1023]


def linear_record():
    """Bands linear in code, band 0 at 6 GHz at mid code, since the DAC current is linear in code too."""
    nominal = 1e-3 + 1e-6 * np.arange(fit.CODES)
    return {
        "made_by": fit.MADE_BY, "corner": "tt", "vdd": 0.7, "temp": 25.0,
        "bands": [{"band": band, "codes": MEASURED,
                   "hz": [(CENTRE_HZ + HZ_PER_CODE * (code - 512)) / (1 + 0.2 * band) for code in MEASURED]}
                  for band in range(fit.BANDS)],
        "proportional": [{"band": band, "code": 512, "hz_per_code": (ADD_HZ + REMOVE_HZ) / 2, "add_hz_per_code": ADD_HZ,
                          "remove_hz_per_code": REMOVE_HZ} for band in range(fit.BANDS)],
        "idac": {"vring": 0.38, "nominal_a": list(nominal), "worst_a": list(2 * nominal), "worst_seed": 3,
                 "worst_carry_lsb": 0.5, "carry_sigma_lsb": 0.2},
        "tdc": {"delta_s": STEP_S, "thresholds_s": [STEP_S * (level - 8.5) for level in range(1, 17)], "extrapolated": 0},
    }


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    path = tmp_path_factory.mktemp("fit") / "linear.json"
    path.write_text(json.dumps(linear_record()))
    return fit.load(path)


@pytest.fixture(scope="module")
def tt():
    return fit.load(FIT_TT)


def run(chosen, cycles, band, word, p):
    return [chosen.cycle(band, word, p) for _ in range(cycles)]


def band_for(found, ratio):
    return model.band_search(fit.mid_code_hz(found), ratio * plant.F_REF)


# DIV drift

@pytest.mark.parametrize("word, p, hz", [
    (522, 0, CENTRE_HZ + 10 * HZ_PER_CODE),
    (497, 0, CENTRE_HZ - 15 * HZ_PER_CODE),
    (512, 5, CENTRE_HZ + 5 * ADD_HZ),
    (512, 64 | 5, CENTRE_HZ - 5 * REMOVE_HZ),
])
def test_div_drifts_by_the_period_difference(linear, word, p, hz):
    chosen = plant.Plant(linear, 24, 0.0)
    samples = run(chosen, 6, 0, word, p)
    assert samples[0]["frequency"] == pytest.approx(hz, rel=1e-12)
    drift = PERIOD - 24 / hz
    for k, sample in enumerate(samples):
        assert sample["tau"] == pytest.approx(k * drift, abs=1e-18)
        assert sample["edge"] == k


def test_a_faster_ring_brings_div_earlier(linear):
    faster = run(plant.Plant(linear, 24, 0.0), 4, 0, 513, 0)
    slower = run(plant.Plant(linear, 24, 0.0), 4, 0, 511, 0)
    assert faster[-1]["tau"] > 0 and faster[-1]["lead"] == 1
    assert slower[-1]["tau"] < 0 and slower[-1]["lead"] == 0


# prescaler count

PULSES = {12: 3, 18: 4, 23: 5, 24: 6}


def test_prescaler_periods():
    assert plant.prescaler_edges(12) == (4, 8, 12)
    assert plant.prescaler_edges(18) == (5, 10, 14, 18)
    assert plant.prescaler_edges(23) == (5, 10, 15, 19, 23)
    assert plant.prescaler_edges(24) == (4, 8, 12, 16, 20, 24)


@pytest.mark.parametrize("ratio", sorted(PULSES))
def test_count_over_64_cycles_at_the_target(tt, ratio):
    chosen = plant.Plant(tt, ratio, 0.37e-9)
    band = band_for(tt, ratio)
    chosen.set_residue(band, 0.0)
    counts = [sample["count"] for sample in run(chosen, 65, band, 512, 0)]
    steps = np.diff(counts) % plant.COUNT_MODULUS
    assert np.all(steps == PULSES[ratio])
    assert (counts[64] - counts[0]) % plant.COUNT_MODULUS == 64 * PULSES[ratio]


@pytest.mark.parametrize("ratio", [12, 24])
def test_a_ring_one_percent_fast_counts_one_percent_more(tt, ratio):
    chosen = plant.Plant(tt, ratio, 0.37e-9)
    band = band_for(tt, ratio)
    chosen.set_residue(band, 0.01)
    counts = [sample["count"] for sample in run(chosen, 65, band, 512, 0)]
    measured = (counts[64] - counts[0]) % plant.COUNT_MODULUS
    assert abs(measured - 64 * PULSES[ratio] * 1.01) <= 1
    assert measured > 64 * PULSES[ratio]


def test_count_is_gray_coded_and_wraps(tt):
    chosen = plant.Plant(tt, 24, 0.0)
    samples = run(chosen, 700, band_for(tt, 24), 512, 0)
    counts = [sample["count"] for sample in samples]
    assert all(sample["count_gray"] == (sample["count"] % 16) ^ (sample["count"] % 16 >> 1) for sample in samples)
    assert all(0 <= count < plant.COUNT_MODULUS for count in counts)
    assert any(later < earlier for earlier, later in zip(counts, counts[1:]))


# TDC against the model

@pytest.mark.parametrize("draw", ["nominal", "worst"])
@pytest.mark.parametrize("p_signed", [5, -5])
def test_tdc_samples_match_the_model(tt, draw, p_signed):
    band = band_for(tt, 24)
    add, remove = fit.proportional_banks(tt, band)
    ring = model.Oscillator(fit.oscillator_table(tt, band, draw), add, remove)
    converter = model.Converter(fit.thresholds(tt))
    # two codes above the lock word, so that DIV drifts across the thresholds whatever the word's
    # rounding: at the lock word itself five proportional codes can cancel its residue (the tt set
    # of 2026-12-22 held tau within one code for 40 cycles at 5 with the worst steps, -5 nominal)
    word = int(round(model.lock_word(ring, 24 * model.F_REF))) + 2
    start = converter.offset_for(3)
    expected = model.run(ring, converter, model.Logic(0, 0, 0), 24, 40, start_offset=start, hold=(word, p_signed))

    chosen = plant.Plant(tt, 24, start, draw)
    samples = run(chosen, 40, band, word, plant_p(p_signed))
    assert [sample["edge"] for sample in samples] == list(range(40))
    assert [sample["ones"] for sample in samples] == list(expected.ones)
    assert [sample["lead"] for sample in samples] == [int(tau > 0) for tau in expected.tau]
    assert np.allclose([sample["tau"] for sample in samples], expected.tau, rtol=0, atol=1e-18)
    assert len(set(expected.ones)) > 1


def plant_p(p_signed):
    return (64 | -p_signed) if p_signed < 0 else p_signed


@pytest.mark.parametrize("start, lead, tau", [(20e-12, 0, -20e-12), (-20e-12, 1, 20e-12)])
def test_lead_on_either_side_of_ref(tt, start, lead, tau):
    chosen = plant.Plant(tt, 24, start)
    band = band_for(tt, 24)
    chosen.set_residue(band, 0.0)
    sample = chosen.cycle(band, 512, 0)
    ones = int(np.sum(fit.thresholds(tt) <= tau))
    assert sample["lead"] == lead
    assert sample["tau"] == pytest.approx(tau, abs=1e-18)
    assert sample["ones"] == ones and sample["q"] == (1 << ones) - 1
    assert 0 < ones < 16


def test_far_edges_fill_or_empty_the_line(tt):
    band = band_for(tt, 24)
    late = plant.Plant(tt, 24, 1.5e-9).cycle(band, 512, 0)
    early = plant.Plant(tt, 24, -1.5e-9).cycle(band, 512, 0)
    assert (late["q"], late["lead"]) == (0, 0)
    assert (early["q"], early["lead"]) == (0xFFFF, 1)


# cycle slips

@pytest.mark.parametrize("codes, slip", [(21, 1), (-21, -1)])
def test_a_cycle_slip_changes_the_nearest_edge(linear, codes, slip):
    chosen = plant.Plant(linear, 24, 0.0)
    hz = CENTRE_HZ + codes * HZ_PER_CODE
    divided = 24 / hz
    drift = PERIOD - divided
    samples = run(chosen, 120, 0, 512 + codes, 0)

    # DIV edges are a DIV period apart, so the sample changes edge half a DIV period out
    first = math.floor(divided / 2 / abs(drift)) + 1
    for k, sample in enumerate(samples):
        slipped = k >= first
        assert sample["edge"] == k + (slip if slipped else 0)
        assert sample["tau"] == pytest.approx(k * drift - (slip * divided if slipped else 0), abs=1e-17)
        assert -divided / 2 < sample["tau"] <= divided / 2
    assert samples[first - 1]["lead"] == (1 if slip > 0 else 0)
    assert samples[first]["lead"] == (0 if slip > 0 else 1)


# residue

def test_set_residue_moves_mid_code(tt):
    chosen = plant.Plant(tt, 24, 0.0)
    band = band_for(tt, 24)
    fitted = fit.oscillator_table(tt, band)
    add, _ = fit.proportional_banks(tt, band)
    untouched = chosen.frequency(band + 1, 512, 0)
    for residue in (0.02, 0.02, -0.03):
        chosen.set_residue(band, residue)
        scale = 24 * plant.F_REF * (1 + residue) / fitted[512]
        assert chosen.frequency(band, 512, 0) == pytest.approx(24 * plant.F_REF * (1 + residue), rel=1e-15)
        assert chosen.frequency(band, 700, 0) == pytest.approx(fitted[700] * scale, rel=1e-12)
        assert chosen.frequency(band, 512, 5) - chosen.frequency(band, 512, 0) == pytest.approx(5 * add * scale, rel=1e-6)
    assert chosen.frequency(band + 1, 512, 0) == untouched
    with pytest.raises(ValueError):
        chosen.set_residue(band, -1.0)


# checks

def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such fit file"):
        plant.Plant(tmp_path / "missing.json", 24, 0.0)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(FIT_TT.read_text()[:5000])
    with pytest.raises(fit.FitError, match="not valid JSON"):
        plant.Plant(garbled, 24, 0.0)
    record = json.loads(FIT_TT.read_text())
    del record["tdc"]["thresholds_s"][3]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(record))
    with pytest.raises(fit.FitError, match="thresholds_s"):
        plant.Plant(short, 24, 0.0)
    with pytest.raises(ValueError):
        plant.Plant({"bands": []}, 24, 0.0)


@pytest.mark.parametrize("ratio, start, draw", [(11, 0.0, "nominal"), (25, 0.0, "nominal"), (24, PERIOD / 2, "nominal"),
                                                (24, math.nan, "nominal"), (24, 0.0, "best")])
def test_bad_settings_fail(tt, ratio, start, draw):
    with pytest.raises(ValueError):
        plant.Plant(tt, ratio, start, draw)


def test_a_draws_thresholds_replace_the_fits(tt):
    band = band_for(tt, 24)
    shifted = fit.thresholds(tt) + 3e-12
    tau = float(fit.thresholds(tt)[8]) + 1e-12
    own = plant.Plant(tt, 24, -tau)
    own.set_residue(band, 0.0)
    drawn = plant.Plant(tt, 24, -tau, thresholds=shifted)
    drawn.set_residue(band, 0.0)
    # 1 ps past nominal level 9 reads 9 ones; with every level 3 ps later it reads 8
    assert own.cycle(band, 512, 0)["ones"] == 9
    assert drawn.cycle(band, 512, 0)["ones"] == 8


@pytest.mark.parametrize("change", [lambda t: t[:15], lambda t: t[::-1], lambda t: np.where(t == t[3], np.nan, t)])
def test_bad_drawn_thresholds_fail(tt, change):
    with pytest.raises(ValueError, match="rising thresholds"):
        plant.Plant(tt, 24, 0.0, thresholds=change(fit.thresholds(tt)))


@pytest.mark.parametrize("band, word, p", [(16, 512, 0), (0, 1024, 0), (0, -1, 0), (0, 512, 128), (0, 512, True),
                                           (0, 512.0, 0)])
def test_bad_codes_fail(tt, band, word, p):
    with pytest.raises(ValueError):
        plant.Plant(tt, 24, 0.0).cycle(band, word, p)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_the_fitted_sets_load_with_their_source(corner):
    path = CASES / f"fit_{corner}.json"
    assert fit.load(path).corner == corner
    source = json.loads(path.read_text())["source"]
    assert source["written_by"] == "tests/cases/copy_fits.py"
    assert source["command"] == f"signoff sim signoff/hakea.toml model --corner {corner}"


def test_speed(tt):
    chosen = plant.Plant(tt, 24, 0.0)
    band = band_for(tt, 24)
    began = time.process_time()
    run(chosen, 20000, band, 556, 3)
    assert time.process_time() - began < 1.0


# noise

def test_zero_noise_reproduces_the_noiseless_plant(linear, tt):
    # codes that change every cycle and a ring fast enough to slip, on the fitted set and the linear one
    codes = [(0, 512 + (k * 37) % 60 - 10, (k * 11) % 128) for k in range(400)]
    for chosen_fit, start in ((linear, 0.3e-9), (tt, -0.7e-9)):
        quiet = plant.Plant(chosen_fit, 24, start)
        zero = plant.Plant(chosen_fit, 24, start, noise=model.Noise(), seed=9)
        for band, word, p in codes:
            assert zero.cycle(band, word, p) == quiet.cycle(band, word, p)


def test_a_cold_start_with_zero_noise_is_todays():
    found = fit.load(FIT_TT)
    assert coldstart.cold_start(found, 20, 0.03, 5, noise=model.Noise(), seed=3) == coldstart.cold_start(found, 20, 0.03, 5)


def held_taus(chosen, cycles):
    # band 0 of the linear set runs at exactly 24 * f_ref at mid code, so only the noise moves DIV
    return np.array([sample["tau"] for sample in run(chosen, cycles, 0, 512, 0)])


@pytest.mark.parametrize("sigma", [40e-15, 80e-15])
def test_ring_period_jitter_spreads_div_by_root_n(linear, sigma):
    taus = held_taus(plant.Plant(linear, 24, 0.0, noise=model.Noise(ring_period_jitter=sigma), seed=4), 3000)
    assert np.std(np.diff(taus)) == pytest.approx(math.sqrt(24) * sigma, rel=0.06)


@pytest.mark.parametrize("sigma", [150e-15, 300e-15])
def test_ref_jitter_moves_each_sample(linear, sigma):
    taus = held_taus(plant.Plant(linear, 24, 0.0, noise=model.Noise(ref_jitter=sigma), seed=5), 3000)
    # DIV edge 0 is placed against REF rise 0 as it fell, so only later rises move
    assert taus[0] == 0.0
    assert np.std(taus) == pytest.approx(sigma, rel=0.06)


@pytest.mark.parametrize("margin, share", [(1, 0.8413), (2, 0.9772)])
def test_threshold_noise_flips_a_tap_as_its_sigma_says(linear, margin, share):
    # DIV held margin sigmas past the eighth threshold, which then reads one of the time as often as
    # the normal distribution says
    sigma = 0.5e-12
    start = -(fit.thresholds(linear)[7] + margin * sigma)
    chosen = plant.Plant(linear, 24, start, noise=model.Noise(threshold_noise=sigma), seed=6)
    ones = [sample["ones"] for sample in run(chosen, 4000, 0, 512, 0)]
    assert set(ones) <= {7, 8, 9}
    assert np.mean([count >= 8 for count in ones]) == pytest.approx(share, abs=0.02)


def test_a_seed_gives_one_run(linear):
    noise = model.Noise(ring_period_jitter=50e-15, ref_jitter=200e-15, threshold_noise=100e-15, ring_flicker=3e7)
    first, again, other = (held_taus(plant.Plant(linear, 24, 0.0, noise=noise, seed=seed), 2500) for seed in (7, 7, 8))
    assert np.array_equal(first, again)
    assert np.max(np.abs(first - other)) > 100e-15


def test_noise_that_is_not_a_model_noise_fails(tt):
    for garbled in ("300e-15", {"ring_period_jitter": 1e-13}, 1e-13):
        with pytest.raises(ValueError, match="noise"):
            plant.Plant(tt, 24, 0.0, noise=garbled)
    with pytest.raises(ValueError):
        plant.Plant(tt, 24, 0.0, noise=model.Noise(), seed=-1)
