"""The model's noise inputs against spectra with a known answer: the ring's white and flicker
period jitter, the reference's edges, the TDC's thresholds and the supply."""

import math

import numpy as np
import pytest

from hakea import edges, model, phasenoise

RATIO = 12
F0 = RATIO * model.F_REF
CYCLES = 4000
LOW, HIGH = 1e6, 10e6


def held_ring(noise, seed=1, cycles=CYCLES):
    oscillator = model.Oscillator.linear(F0, 1e6, 1e5)
    converter = model.Converter.uniform(7e-12)
    run = model.run(oscillator, converter, model.Logic(0, 0, 0), RATIO, cycles, start_offset=0.0,
                    hold=(model.MID_CODE, 0), noise=noise, seed=seed, out_edges=True)
    return run


def band_jitter(noise, seeds=range(1, 5)):
    return math.sqrt(np.mean([edges.integrated_jitter(held_ring(noise, seed).edges, LOW, HIGH) ** 2
                              for seed in seeds]))


def random_walk_jitter(sigma):
    # x(t) a random walk with sigma^2 every period: S_x = sigma^2 f0 / (2 pi^2 f^2)
    return math.sqrt(sigma ** 2 * F0 / (2 * math.pi ** 2) * (1 / LOW - 1 / HIGH))


def test_ring_white_jitter_is_a_random_walk():
    sigma = 30e-15
    assert band_jitter(model.Noise(ring_period_jitter=sigma)) == pytest.approx(random_walk_jitter(sigma), rel=0.15)
    assert band_jitter(model.Noise(ring_period_jitter=2 * sigma)) == pytest.approx(random_walk_jitter(2 * sigma), rel=0.15)


def test_ring_flicker_follows_its_coefficient():
    flicker = 5e3
    # S_phi = a_f / f^3, so S_x = a_f / ((2 pi f0)^2 f^3)
    expected = math.sqrt(flicker / (2 * math.pi * F0) ** 2 / 2 * (1 / LOW ** 2 - 1 / HIGH ** 2))
    assert band_jitter(model.Noise(ring_flicker=flicker)) == pytest.approx(expected, rel=0.2)
    assert band_jitter(model.Noise(ring_flicker=4 * flicker)) == pytest.approx(2 * expected, rel=0.2)


def test_supply_noise_moves_the_ring_through_its_pushing():
    pushing, volts = 3e9, 1e-3
    supply = phasenoise.supply_source(pushing, volts, model.F_REF / 2)
    sigma = phasenoise.white_period_jitter(supply.white, F0)
    noise = model.Noise(supply_volts_rms=volts, supply_hz_per_volt=pushing)
    assert band_jitter(noise) == pytest.approx(random_walk_jitter(sigma), rel=0.15)
    assert band_jitter(model.Noise(supply_volts_rms=volts, supply_hz_per_volt=-pushing)) == \
        pytest.approx(random_walk_jitter(sigma), rel=0.15)


def test_reference_edges_carry_white_jitter():
    sigma = 200e-15
    run = held_ring(model.Noise(ref_jitter=sigma), cycles=20000)
    # white over 0 to f_ref / 2: the band holds its share of sigma^2
    share = (HIGH - LOW) / (model.F_REF / 2)
    assert edges.integrated_jitter(run.ref, LOW, HIGH) == pytest.approx(sigma * math.sqrt(share), rel=0.1)
    assert np.std(run.ref - np.arange(run.ref.size) * model.PERIOD) == pytest.approx(sigma, rel=0.05)


def test_threshold_noise_flips_a_code_on_its_threshold():
    # DIV held on the centre threshold reads one code or the next, each half the time; one
    # sigma away the far code comes 16% of the time
    sigma = 1e-12
    converter = model.Converter.uniform(7e-12)
    oscillator = model.Oscillator.linear(F0, 0.0, 0.0)
    counts = []
    for offset in (0.0, sigma):
        run = model.run(oscillator, converter, model.Logic(0, 0, 0), RATIO, 4000,
                        start_offset=-(converter.thresholds[8] + offset), hold=(model.MID_CODE, 0),
                        noise=model.Noise(threshold_noise=sigma), seed=3)
        counts.append(np.mean(run.ones[1:] == run.ones[1:].max()))
    assert counts[0] == pytest.approx(0.5, abs=0.03)
    assert counts[1] == pytest.approx(0.841, abs=0.03)


def test_noise_refuses_bad_inputs():
    for arguments in (dict(ring_flicker=-1.0), dict(supply_volts_rms=-1e-3), dict(supply_bandwidth_hz=0.0),
                      dict(supply_hz_per_volt=math.nan)):
        with pytest.raises(ValueError):
            model.Noise(**arguments)


def test_new_inputs_leave_the_white_draws_alone():
    white = model.Noise(ring_period_jitter=40e-15)
    with_flicker = model.Noise(ring_period_jitter=40e-15, ring_flicker=1e3)
    plain, other = held_ring(white), held_ring(with_flicker)
    assert np.array_equal(plain.ref, other.ref)
    assert not np.array_equal(plain.edges, other.edges)


def test_a_shaped_table_reads_as_the_spectrum_it_holds():
    # a table of a_w / f^2 is white frequency noise, the same random walk as its period jitter
    sigma = 30e-15
    white = 2 * sigma ** 2 * F0 ** 3
    grid = np.geomspace(1e3, 1e10, 29)
    table = tuple((float(f), float(white / f ** 2)) for f in grid)
    assert band_jitter(model.Noise(ring_shaped=table)) == pytest.approx(random_walk_jitter(sigma), rel=0.15)
    with pytest.raises(ValueError):
        model.Noise(ring_shaped=((1e6, 1.0), (1e5, 1.0)))
    with pytest.raises(ValueError):
        model.Noise(ring_shaped=((1e6, 1.0), (1e7, -1.0)))
