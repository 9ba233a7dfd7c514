import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from hakea import edges, model, phasenoise
from hakea.phasenoise import Ring

ROOT = Path(__file__).resolve().parent.parent
F0 = 6e9
POINTS = 16
PHASE = 2 * np.pi * np.arange(POINTS) / POINTS
G_P = 0.072
G_I = 0.072 / 64


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any figure in seconds or s^2/Hz
    return pytest.approx(expected, rel=rel, abs=abs)


def one(values, points=POINTS):
    """(points, 1 device, 1 node) from one node's values over the cycle."""
    return np.broadcast_to(np.asarray(values, dtype=float), (points,)).reshape(points, 1, 1)


def single(h, white, flicker):
    return phasenoise.device_source(np.broadcast_to(np.asarray(h, dtype=float), (POINTS,))[None, :], one(white),
                                    one(flicker), np.ones((1, 1)))


def edges_from(periods, f0=F0):
    return np.arange(periods.size + 1) / f0 + np.concatenate([[0.0], np.cumsum(periods)])


def s_x_of(ring, frequencies, f0=F0):
    return ring.s_phi(frequencies) / (2 * math.pi * f0) ** 2


# Ring sources

def test_constant_sensitivity_gives_the_hand_figure():
    h, white, flicker = 3e12, 4e-24, 2e-17
    ring = single(h, white, flicker)
    assert ring.white == approx(h ** 2 * white / (4 * math.pi ** 2), rel=1e-12)
    assert ring.flicker == approx(h ** 2 * flicker / (4 * math.pi ** 2), rel=1e-12)

    doubled = single(h, 2 * white, flicker)
    assert doubled.white == approx(2 * ring.white, rel=1e-12)
    assert doubled.flicker == approx(ring.flicker, rel=1e-12)


def test_flicker_sees_only_the_mean_of_the_sensitivity():
    a, b, white, flicker = 1e12, 5e12, 3e-24, 7e-17
    ring = single(a + b * np.cos(PHASE), white, flicker)
    assert ring.flicker == approx(a ** 2 * flicker / (4 * math.pi ** 2), rel=1e-9)
    assert ring.white == approx((a ** 2 + b ** 2 / 2) * white / (4 * math.pi ** 2), rel=1e-9)

    # a sensitivity that changes sign over the cycle cancels one device's flicker but not its white noise
    square = np.where(np.arange(POINTS) < POINTS // 2, 2e12, -2e12)
    balanced = single(square, white, flicker)
    assert balanced.flicker < 1e-20 * ring.flicker
    assert balanced.white == approx(4e24 * white / (4 * math.pi ** 2), rel=1e-12)

    # flicker present only where h is negative still counts, with the same weight as where it is positive
    late = single(square, 0.0, np.where(square < 0, flicker, 0.0))
    early = single(square, 0.0, np.where(square > 0, flicker, 0.0))
    assert late.flicker == approx(early.flicker, rel=1e-12)
    assert late.flicker == approx((1e12 * math.sqrt(flicker)) ** 2 / (4 * math.pi ** 2), rel=1e-12)


def test_two_flicker_sources_on_opposite_edges_add_as_powers():
    # An NMOS pulls its node down on one edge and a PMOS pulls it up on the other, where h has
    # the other sign. Each acts through its own half of the cycle.
    h_edge, flicker = 2e12, 5e-17
    square = np.where(np.arange(POINTS) < POINTS // 2, h_edge, -h_edge)
    first = np.where(square > 0, flicker, 0.0)
    second = np.where(square < 0, flicker, 0.0)
    both = np.stack([first, second], axis=1)[:, :, None]
    ring = phasenoise.device_source(square[None, :], np.zeros_like(both), both, np.ones((2, 1)))

    each = (h_edge * math.sqrt(flicker) / 2) ** 2 / (4 * math.pi ** 2)
    assert ring.flicker == approx(2 * each, rel=1e-12)

    # grouping the two devices' power before weighting cancels them
    grouped = single(square, 0.0, first + second)
    assert grouped.flicker < 1e-20 * ring.flicker


def test_a_source_between_two_nodes_takes_the_difference_of_their_sensitivities():
    # a PMOS's current leaves vring and enters n1: +1 at n1, -1 at vring
    rng = np.random.default_rng(3)
    h_node = 1e12 + 3e12 * np.cos(PHASE)
    h_vring = np.full(POINTS, 1.6e13)
    white = rng.uniform(1e-25, 9e-24, POINTS)
    flicker = rng.uniform(1e-18, 9e-17, POINTS)
    both = lambda values: np.repeat(values.reshape(POINTS, 1, 1), 2, axis=2)
    ring = phasenoise.device_source(np.stack([h_node, h_vring]), both(white), both(flicker), np.array([[1.0, -1.0]]))
    difference = single(h_node - h_vring, white, flicker)
    assert ring.white == approx(difference.white, rel=1e-12)
    assert ring.flicker == approx(difference.flicker, rel=1e-12)

    # the node alone, or a sign of +1 at vring, gives other figures
    alone = single(h_node, white, flicker)
    added = phasenoise.device_source(np.stack([h_node, h_vring]), both(white), both(flicker), np.array([[1.0, 1.0]]))
    assert ring.flicker > 5 * alone.flicker
    assert added.flicker == approx(single(h_node + h_vring, white, flicker).flicker, rel=1e-12)
    assert added.flicker != approx(ring.flicker, rel=0.1)


def test_a_partly_correlated_pair_adds_its_cross_term_once():
    # currents at two nodes through capacitance: correlation 0 adds powers, 0.5 adds half the cross term
    h = np.array([np.full(POINTS, 3e12), np.full(POINTS, -1e12)])
    white = np.repeat(np.array([[[4e-24, 9e-24]]]), POINTS, axis=0)
    flicker = 1e7 * white
    hand = {0.0: 9e24 * 4e-24 + 1e24 * 9e-24, 0.5: 9e24 * 4e-24 + 1e24 * 9e-24 - 0.5 * 2 * 3e12 * 1e12 * 2e-12 * 3e-12}
    for correlation, expected in hand.items():
        ring = phasenoise.device_source(h, white, flicker, np.array([[1.0, correlation]]))
        assert ring.white == approx(expected / (4 * math.pi ** 2), rel=1e-12)
        assert ring.flicker == approx(1e7 * ring.white, rel=1e-12)
    split = phasenoise.device_source(h, white, flicker, np.array([[1.0, -1.0]]), np.array([[1.0, 0.0]]))
    assert split.white == approx((3e12 * 2e-12 + 1e12 * 3e-12) ** 2 / (4 * math.pi ** 2), rel=1e-12)
    assert split.flicker == approx(1e7 * hand[0.0] / (4 * math.pi ** 2), rel=1e-12)


def test_white_noise_keeps_the_grouped_figure_and_devices_add():
    # devices that each reach one node: white from each device's weight equals white from
    # the group's summed power, as before flicker was taken device by device
    rng = np.random.default_rng(5)
    h = rng.normal(0, 2e12, (3, POINTS))
    white = rng.uniform(1e-25, 9e-24, (POINTS, 6, 3))
    flicker = rng.uniform(1e-18, 9e-17, (POINTS, 6, 3))
    signs = np.zeros((6, 3))
    signs[np.arange(6), np.arange(6) % 3] = 1.0
    white *= signs[None]
    flicker *= signs[None]
    ring = phasenoise.device_source(h, white, flicker, signs)
    grouped = np.sum(h.T ** 2 * np.sum(white, axis=1), axis=1).mean() / (4 * math.pi ** 2)
    assert ring.white == approx(grouped, rel=1e-12)

    order = [3, 0, 5, 1, 4, 2]
    swapped = phasenoise.device_source(h, white[:, order], flicker[:, order], signs[order])
    assert swapped.white == approx(ring.white, rel=1e-12)
    assert swapped.flicker == approx(ring.flicker, rel=1e-12)

    parts = [phasenoise.device_source(h, white[:, [d]], flicker[:, [d]], signs[[d]]) for d in range(6)]
    assert ring.white == approx(sum(part.white for part in parts), rel=1e-12)
    assert ring.flicker == approx(sum(part.flicker for part in parts), rel=1e-12)


def test_supply_current_and_voltage_sources():
    current = phasenoise.current_source(2e12, 1e-22, 3e-18)
    assert current.white == approx(4e24 * 1e-22) and current.flicker == approx(4e24 * 3e-18)
    assert phasenoise.current_source(-2e12, 1e-22, 3e-18) == current

    supply = phasenoise.supply_source(3e9, 1e-3, 1e9)
    assert supply.white == approx(9e18 * 1e-6 / 1e9) and supply.flicker == 0
    assert (current + supply).white == approx(current.white + supply.white)


def test_phase_noise_and_figure_of_merit_on_hand_numbers():
    assert phasenoise.phase_noise_dbc(Ring(2e3, 0), [1e3])[0] == approx(-30.0)
    assert phasenoise.phase_noise_dbc(Ring(0, 2e6), [1e2])[0] == approx(0.0)
    level = phasenoise.phase_noise_dbc(Ring(200.0, 2e8), [1e4, 1e6])
    assert level[0] == approx(10 * math.log10((2e-6 + 2e-4) / 2))
    assert level[1] == approx(10 * math.log10((2e-10 + 2e-10) / 2))

    assert phasenoise.figure_of_merit(-100, 1e6, 6e9, 1e-3) == approx(-100 - 20 * math.log10(6000))
    assert phasenoise.figure_of_merit(-100, 1e6, 6e9, 2e-3) == approx(-175.563 + 3.0103, abs=1e-3)

    time = phasenoise.time_to_dbc([1e-30], 1e9)[0]
    assert time == approx(10 * math.log10(1e-30 * (2 * math.pi * 1e9) ** 2 / 2))


# Loop

def test_open_loop_passes_the_ring_and_blocks_the_reference():
    frequencies = phasenoise.frequency_grid()
    ring = Ring(600.0, 3e9)
    spectra = phasenoise.loop_spectra({"ring": ring, "reference": phasenoise.white_time(1e-12)}, 0, 0, F0, frequencies)
    assert np.allclose(spectra["ring"], s_x_of(ring, frequencies), rtol=1e-12, atol=0)
    assert np.all(spectra["reference"] == 0)


def test_closed_loop_shapes_each_source():
    frequencies = phasenoise.frequency_grid()
    ring = Ring(600.0, 3e9)
    sigma = 300e-15
    spectra = phasenoise.loop_spectra({"ring": ring, "reference": phasenoise.white_time(sigma),
                                       "quantization": phasenoise.quantization(6.5e-12)}, G_P, G_I, F0, frequencies)
    free = s_x_of(ring, frequencies)

    # ring suppressed inside the loop's band, passed far above it
    assert np.all(spectra["ring"][frequencies < 1e5] < 1e-4 * free[frequencies < 1e5])
    ratio = spectra["ring"] / free
    gentle = phasenoise.loop_spectra({"ring": ring}, G_P / 8, G_I / 8, F0, frequencies)["ring"] / free
    assert np.all(np.abs(gentle[frequencies > 3e7] - 1) < 0.03)
    assert np.max(ratio) > 1.1

    # reference white over 0 .. f_ref/2 at 2 sigma^2 / f_ref, passed inside the band
    low = frequencies < 1e4 * 1.01
    assert spectra["reference"][low] == approx(2 * sigma ** 2 / 250e6, rel=1e-3)
    assert np.all(spectra["reference"][frequencies > 5e7] < 0.01 * 2 * sigma ** 2 / 250e6)
    assert spectra["quantization"][low] == approx(2 * 6.5e-12 ** 2 / 12 / 250e6, rel=1e-3)


def test_integral_of_known_spectra():
    frequencies = phasenoise.frequency_grid(1e3, 1e9, 37)
    flat = np.full(frequencies.size, 4e-30)
    assert phasenoise.integrate(frequencies, flat, 1e4, 125e6) == approx(math.sqrt(4e-30 * (125e6 - 1e4)), rel=1e-9)
    assert phasenoise.integrate(frequencies, flat, 2.5e4, 3e4) == approx(math.sqrt(4e-30 * 5e3), rel=1e-9)

    steep = 1e-18 / frequencies ** 2
    assert phasenoise.integrate(frequencies, steep, 1e6, 1e7) == approx(math.sqrt(1e-18 * (1e-6 - 1e-7)), rel=1e-9)
    flicker = 1e-12 / frequencies ** 3
    assert phasenoise.integrate(frequencies, flicker, 2e4, 7e6) == approx(
        math.sqrt(1e-12 / 2 * (2e4 ** -2 - 7e6 ** -2)), rel=1e-9)
    assert phasenoise.integrate(frequencies, 1e-18 / frequencies) == approx(
        math.sqrt(1e-18 * math.log(125e6 / 1e4)), rel=1e-9)

    # a zero end falls back to a straight trapezoid
    step = np.where(frequencies < 1e6, 0.0, 1e-30)
    assert 0 < phasenoise.integrate(frequencies, step, 1e4, 1e8) ** 2 < 1e-30 * (1e8 - 5e5)


def test_jitter_by_source_adds_in_quadrature():
    frequencies = phasenoise.frequency_grid(1e4, 125e6, 400)
    spectra = {"a": np.full(frequencies.size, 9e-30), "b": np.full(frequencies.size, 16e-30)}
    jitter, total = phasenoise.jitter_by_source(frequencies, spectra)
    span = 125e6 - 1e4
    assert jitter["a"] == approx(3e-15 * math.sqrt(span), rel=1e-9)
    assert jitter["b"] == approx(4e-15 * math.sqrt(span), rel=1e-9)
    assert total == approx(5e-15 * math.sqrt(span), rel=1e-9)


def test_loop_spectra_match_the_edge_by_edge_model():
    delta, ratio = 6.5e-12, 24
    g_p, g_i, kp, ki = 0.009, 0.25, 128, 295
    hz_per_lsb = F0 * delta / model.PERIOD
    oscillator = model.Oscillator.linear(F0, g_i * hz_per_lsb, -g_p * hz_per_lsb)
    converter = model.Converter.uniform(delta)
    a_w, sigma = 2000.0, 300e-15
    frequencies = phasenoise.frequency_grid(1e5, 125e6)
    spectra = phasenoise.loop_spectra({"ring": Ring(a_w, 0), "reference": phasenoise.white_time(sigma)},
                                      kp / 16 * g_p, ki / 65536 * g_i, F0, frequencies)

    for name, noise in (("ring", model.Noise(ring_period_jitter=phasenoise.white_period_jitter(a_w, F0))),
                        ("reference", model.Noise(ref_jitter=sigma))):
        result = model.run(oscillator, converter, model.Logic(kp, ki, 512 << 16), ratio, 1 << 15,
                           start_offset=converter.offset_for(0), noise=noise, seed=3, out_edges=True, ideal=True)
        for band in ((5e5, 5e6), (5e6, 1e8)):
            expected = phasenoise.integrate(frequencies, spectra[name], *band)
            assert edges.integrated_jitter(result.edges, *band) == approx(expected, rel=0.1), (name, band)


# Seeded sequences

def test_white_period_jitter_on_hand_numbers():
    assert phasenoise.white_period_jitter(2 * 1e9 ** 3, 1e9) == approx(1.0)
    assert phasenoise.white_period_jitter(8 * 1e9 ** 3, 1e9) == approx(2.0)
    assert phasenoise.white_period_jitter(600, 6e9) == approx(math.sqrt(600 / (2 * 6e9 ** 3)))


BANDS = ((1e6, 1e7), (1e7, 1.25e8))
COUNT = 1 << 20


@pytest.mark.parametrize("ring", [Ring(600.0, 0.0), Ring(0.0, 1.8e9)], ids=["white", "flicker"])
def test_sequence_has_the_spectrum_it_was_made_for(ring):
    frequencies = phasenoise.frequency_grid(1e5, 1e9)
    known = s_x_of(ring, frequencies)
    periods = phasenoise.ring_sequence(ring, F0, COUNT, 11)
    for band in BANDS:
        expected = phasenoise.integrate(frequencies, known, *band)
        assert edges.integrated_jitter(edges_from(periods), *band) == approx(expected, rel=0.1), band


def test_doubled_white_noise_shows_in_the_jitter():
    frequencies = phasenoise.frequency_grid(1e5, 1e9)
    expected = phasenoise.integrate(frequencies, s_x_of(Ring(600.0, 0), frequencies), *BANDS[0])
    doubled = edges.integrated_jitter(edges_from(phasenoise.ring_sequence(Ring(1200.0, 0), F0, COUNT, 12)), *BANDS[0])
    assert doubled == approx(math.sqrt(2) * expected, rel=0.1)
    assert doubled > 1.25 * expected


def test_sequences_are_seeded_and_zero_mean():
    ring = Ring(600.0, 1.8e9)
    first = phasenoise.ring_sequence(ring, F0, 4096, 7)
    assert np.array_equal(first, phasenoise.ring_sequence(ring, F0, 4096, 7))
    other = phasenoise.ring_sequence(ring, F0, 4096, 8)
    assert np.std(first - other) > 0.5 * np.std(first)
    flicker = phasenoise.flicker_period_jitter(1.8e9, F0, 4096, 7)
    assert abs(np.mean(flicker)) < 1e-12 * np.std(flicker)
    assert np.array_equal(flicker, phasenoise.flicker_period_jitter(1.8e9, F0, 4096, 7))
    assert np.all(phasenoise.flicker_period_jitter(0.0, F0, 16, 7) == 0)
    assert np.array_equal(phasenoise.flicker_period_jitter(1.8e9, F0, 64, [7, 1]),
                          phasenoise.flicker_period_jitter(1.8e9, F0, 64, (7, 1)))
    assert not np.array_equal(phasenoise.flicker_period_jitter(1.8e9, F0, 64, [7, 1]),
                              phasenoise.flicker_period_jitter(1.8e9, F0, 64, [7, 2]))


# Bad input

GRID = phasenoise.frequency_grid(1e3, 1e8, 50)
H = np.ones((2, POINTS))
GOOD = np.ones((POINTS, 3, 2))
SIGNS = np.ones((3, 2))


@pytest.mark.parametrize("call", [
    lambda: phasenoise.device_source(H, -GOOD, GOOD, SIGNS),
    lambda: phasenoise.device_source(H, GOOD, -GOOD, SIGNS),
    lambda: phasenoise.device_source(H * np.nan, GOOD, GOOD, SIGNS),
    lambda: phasenoise.device_source([], [], [], []),
    lambda: phasenoise.device_source(H[:, :3], GOOD[:3], GOOD[:3], SIGNS),
    lambda: phasenoise.device_source(H, GOOD[:8], GOOD, SIGNS),
    lambda: phasenoise.device_source(H, GOOD[:, :, :1], GOOD[:, :, :1], SIGNS),
    lambda: phasenoise.device_source(H, GOOD, GOOD, SIGNS[:2]),
    lambda: phasenoise.device_source(H, GOOD, GOOD, 0.5 * SIGNS),
    lambda: phasenoise.device_source(H, "loud", GOOD, SIGNS),
    lambda: Ring(-1.0, 0.0),
    lambda: Ring(1.0, math.nan),
    lambda: phasenoise.current_source(1e12, -1e-22, 0),
    lambda: phasenoise.supply_source(1e9, 1e-3, 0),
    lambda: phasenoise.phase_noise_dbc(Ring(1.0, 1.0), [1e3, 0.0]),
    lambda: phasenoise.phase_noise_dbc(Ring(1.0, 1.0), []),
    lambda: phasenoise.phase_noise_dbc((1.0, 1.0), [1e3]),
    lambda: phasenoise.figure_of_merit(-100, 0, 6e9, 1e-3),
    lambda: phasenoise.figure_of_merit(math.nan, 1e6, 6e9, 1e-3),
    lambda: phasenoise.loop_spectra({}, G_P, G_I, F0, GRID),
    lambda: phasenoise.loop_spectra({"ring": Ring(1.0, 1.0)}, G_P, G_I, F0, np.r_[GRID, 2e8]),
    lambda: phasenoise.loop_spectra({"ring": Ring(1.0, 1.0)}, G_P, G_I, F0, np.r_[-1.0, GRID]),
    lambda: phasenoise.loop_spectra({"ring": Ring(1.0, 1.0)}, math.nan, G_I, F0, GRID),
    lambda: phasenoise.loop_spectra({"ring": Ring(1.0, 1.0)}, G_P, -G_I, F0, GRID),
    lambda: phasenoise.loop_spectra({"tdc": ("white", 1e-12)}, G_P, G_I, F0, GRID),
    lambda: phasenoise.loop_spectra({"tdc": ("white_time", -1e-12)}, G_P, G_I, F0, GRID),
    lambda: phasenoise.loop_spectra({"tdc": 1e-12}, G_P, G_I, F0, GRID),
    lambda: phasenoise.integrate(GRID, np.ones(GRID.size), 1e6, 1e6),
    lambda: phasenoise.integrate(GRID, np.ones(GRID.size), 1e7, 1e6),
    lambda: phasenoise.integrate(GRID, np.ones(GRID.size), 1e2, 1e6),
    lambda: phasenoise.integrate(GRID, np.ones(GRID.size), 1e4, 2e8),
    lambda: phasenoise.integrate(GRID, -np.ones(GRID.size), 1e4, 1e6),
    lambda: phasenoise.integrate(GRID, np.r_[np.ones(GRID.size - 1), np.nan], 1e4, 1e6),
    lambda: phasenoise.integrate(GRID, np.ones(GRID.size - 1), 1e4, 1e6),
    lambda: phasenoise.integrate(GRID[::-1], np.ones(GRID.size), 1e4, 1e6),
    lambda: phasenoise.integrate([], [], 1e4, 1e6),
    lambda: phasenoise.jitter_by_source(GRID, {}),
    lambda: phasenoise.white_period_jitter(-1.0, F0),
    lambda: phasenoise.white_period_jitter(1.0, 0.0),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 0, 1),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 64, -1),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 64, 1.5),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 64, [1, -2]),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 64, []),
    lambda: phasenoise.flicker_period_jitter(1.0, F0, 64, "7"),
    lambda: phasenoise.ring_sequence(Ring(1.0, 1.0), F0, 2.5, 1),
    lambda: phasenoise.ring_sequence(None, F0, 64, 1),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# Plot generator

def plot_module():
    spec = importlib.util.spec_from_file_location("phase_noise_plot", ROOT / "doc" / "plots" / "phase_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def estimate_json(path):
    frequencies = phasenoise.frequency_grid(1e4, 125e6, 300)
    ring = Ring(600.0, 1.8e9)
    spectra = phasenoise.loop_spectra({"ring": ring, "quantization": phasenoise.quantization(6.5e-12)},
                                      G_P, G_I, F0, frequencies)
    data = {"corner": "tt", "ratio": 24, "f0_hz": F0, "frequencies_hz": frequencies.tolist(),
            "sources": {name: values.tolist() for name, values in spectra.items()},
            "free_running": {"ring": phasenoise.phase_noise_dbc(ring, frequencies).tolist()}, "run": "test"}
    path.write_text(json.dumps(data))
    return data


def test_plot_draws_a_small_labelled_png(tmp_path):
    from PIL import Image

    estimate_json(tmp_path / "noise.json")
    output = tmp_path / "noise.png"
    plot_module().main([str(tmp_path / "noise.json"), "--output", str(output)])
    assert output.stat().st_size < 100_000
    image = Image.open(output)
    assert image.size == (700, 450)
    assert image.info["Software"] == "doc/plots/phase_noise.py"
    assert image.info["Description"].startswith("Generated by doc/plots/phase_noise.py")


@pytest.mark.parametrize("spoil", [
    lambda data: data.pop("sources"),
    lambda data: data.update(sources={}),
    lambda data: data["sources"].update(ring=data["sources"]["ring"][:-1]),
    lambda data: data["sources"]["ring"].__setitem__(3, -1.0),
    lambda data: data.update(frequencies_hz=[1e5, 1e6]),
    lambda data: data["free_running"].update(ring=[-100.0]),
])
def test_plot_refuses_a_garbled_estimate(tmp_path, spoil):
    data = estimate_json(tmp_path / "noise.json")
    spoil(data)
    (tmp_path / "noise.json").write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        plot_module().main([str(tmp_path / "noise.json"), "--output", str(tmp_path / "noise.png")])
    assert not (tmp_path / "noise.png").exists()


def test_plot_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        plot_module().main([str(tmp_path / "absent.json"), "--output", str(tmp_path / "noise.png")])
