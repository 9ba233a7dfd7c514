"""Edge-by-edge loop model: known answers, the trim, the response and the logic against Icarus."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hakea import loopfit, loopmath, model

ROOT = Path(__file__).resolve().parent.parent
CORE = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv", "rtl/loop_core.sv"]
BENCH = "tests/logic/tb_loop_vectors.sv"

DELTA = 6.5e-12
RATIO = 24
TARGET = RATIO * model.F_REF


def ring(g_p, g_i, fraction=0.4, sign=1):
    """A linear band at 6 GHz whose DAC gains are g_p and g_i in LSBs per cycle per code."""
    hz_per_lsb = TARGET * DELTA / model.PERIOD
    return model.Oscillator.linear(TARGET - fraction * g_i * hz_per_lsb, g_i * hz_per_lsb,
                                   -sign * g_p * hz_per_lsb)


@pytest.fixture(scope="module")
def converter():
    return model.Converter.uniform(DELTA, 1.5e-12)


# Linear loop

def test_linear_loop_gives_the_planned_figures():
    frequencies = np.geomspace(1e5, 1e8, 600)
    response = loopmath.linear_response(0.072, 0.072 / 64, frequencies)
    assert loopmath.bandwidth(frequencies, response) == pytest.approx(3.93e6, rel=0.01)
    assert loopmath.peaking_db(response) == pytest.approx(1.20, abs=0.02)
    # the review's figure at G = 0.08 with the two-cycle delay (R4)
    faster = loopmath.linear_response(0.08, 0.08 / 64, frequencies)
    assert loopmath.bandwidth(frequencies, faster) == pytest.approx(4.35e6, rel=0.01)
    # each gain 15% off, either way
    corners = [loopmath.linear_response(0.072 * a, 0.072 / 64 * b, frequencies) for a in (0.85, 1.15) for b in (0.85, 1.15)]
    widths = [loopmath.bandwidth(frequencies, response) for response in corners]
    assert min(widths) == pytest.approx(3.36e6, rel=0.01) and max(widths) == pytest.approx(4.50e6, rel=0.01)
    assert max(loopmath.peaking_db(response) for response in corners) == pytest.approx(1.72, abs=0.02)


def test_bandwidth_reader_on_a_known_curve():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6])
    magnitude = np.array([1.0, 1.2, 0.8, 0.5])
    level = 1 / np.sqrt(2)
    expected = np.exp(np.log(4e6) + (0.8 - level) / 0.3 * np.log(2))
    assert loopmath.bandwidth(frequencies, magnitude) == pytest.approx(expected)
    assert loopmath.peaking_db(magnitude) == pytest.approx(20 * np.log10(1.2))
    with pytest.raises(ValueError):
        loopmath.bandwidth(frequencies, [1.0, 1.1, 0.9, 0.8])
    with pytest.raises(ValueError):
        loopmath.bandwidth(frequencies[::-1], magnitude)
    with pytest.raises(ValueError):
        loopmath.bandwidth(frequencies, [1.0, np.nan, 0.5, 0.4])


def test_step_response_of_the_unquantised_loop_matches_the_closed_form(converter):
    g_p, g_i, kp, ki = 0.009, 0.25, 128, 295
    cycles, at, step = 160, 5, 3 * DELTA
    logic = model.Logic(kp, ki, 512 << 16)
    offset = np.where(np.arange(cycles) >= at, step, 0.0)
    result = model.run(ring(g_p, g_i, fraction=0), converter, logic, RATIO, cycles,
                       start_offset=converter.offset_for(0), ref_offset=offset, ideal=True)
    moved = result.div - result.div[0] - np.arange(cycles) * model.PERIOD
    closed = np.r_[np.zeros(at), loopmath.linear_step(kp / 16 * g_p, ki / 65536 * g_i, cycles - at)] * step
    assert np.max(np.abs(moved - closed)) < 0.01 * step
    # the correction first moves DIV edge at + 2
    assert np.all(moved[:at + 2] == pytest.approx(0, abs=1e-18)) and moved[at + 2] > 0.05 * step


def test_a_late_div_speeds_the_ring_through_both_paths(converter):
    logic = model.Logic(62, 240, 512 << 16)
    result = model.run(ring(0.018, 0.3, fraction=0), converter, logic, RATIO, 6,
                       start_offset=converter.offset_for(3))
    assert result.error[0] == 3
    assert result.p[0] == 0 and result.word[0] == 512
    assert result.p[1] == -12 and result.integral[1] == (512 << 16) + 3 * 240


def test_bandwidth_of_the_model_matches_the_linear_loop(converter):
    g_p, g_i = 0.009, 0.25
    gains = loopfit.gains(g_p, g_i)
    oscillator = ring(g_p, g_i)
    frequencies = np.geomspace(1e6, 2e7, 14)
    measured = model.closed_loop_response(oscillator, converter, model.Logic(gains.kp_code, gains.ki_code, 0),
                                          RATIO, model.lock_word(oscillator, TARGET), frequencies, 4 * DELTA)
    linear = loopmath.linear_response(gains.kp_held * g_p, gains.ki_held * g_i, frequencies)
    assert loopmath.bandwidth(frequencies, measured) == pytest.approx(loopmath.bandwidth(frequencies, linear), rel=0.04)


def test_model_follows_the_behavioural_ngspice_loop():
    recorded = np.loadtxt(ROOT / "tests" / "cases" / "loop_behavioural_step.txt", dtype=np.int64, ndmin=2)
    assert recorded.shape == (40, 5)
    oscillator = model.Oscillator.linear(6e9, 5e-4 * 6e9, -30e-6 * 6e9)
    step = np.where(np.arange(40) >= 4, 30e-12, 0.0)
    result = model.run(oscillator, model.Converter.uniform(DELTA), model.Logic(62, 240, 512 << 16), RATIO, 40,
                       start_offset=0.0, ref_offset=step)
    assert np.array_equal(result.ones, recorded[:, 1])
    assert np.array_equal(result.error, recorded[:, 2])
    assert np.array_equal(result.word, recorded[:, 3])
    assert np.array_equal(result.p, recorded[:, 4])


# Trim

@pytest.mark.parametrize("g_p, g_i, fraction", [(0.0185, 0.31, 0.4), (0.0075, 0.195, -0.3)])
def test_trim_recovers_known_gains(converter, g_p, g_i, fraction):
    found = model.trim(ring(g_p, g_i, fraction), converter, RATIO)
    assert found.g_p == pytest.approx(g_p, rel=0.02)
    assert found.g_i == pytest.approx(g_i, rel=0.02)
    assert not found.wrong_way
    assert found.drift == pytest.approx(fraction * g_i, abs=0.02)
    step_p, step_i = found.steps
    assert 0.25 <= g_p * step_p <= 0.5 and (0.25 <= g_i * step_i <= 0.5 or step_i == 1)
    assert (found.kp_code, found.ki_code) == loopfit.gains(found.g_p, found.g_i)[4:]


def test_trim_flags_a_wrong_way_dac(converter):
    found = model.trim(ring(0.0185, 0.31, sign=-1), converter, RATIO)
    assert found.wrong_way and found.g_p == pytest.approx(-0.0185, rel=0.02)
    assert found.g_i > 0 and found.kp_code == loopfit.gains(0.0185, 0.31).kp_code


# Band search and lock word

MID = 6.6e9 / 1.12 ** np.arange(16)


@pytest.mark.parametrize("target, band", [
    (MID[5] * 0.97, 5),   # nearer the faster band
    (MID[6] * 1.03, 6),   # nearer the slower band
    (MID[0] * 1.2, 0),
    (MID[15] * 0.9, 15),
])
def test_band_search_ends_on_the_nearer_band(target, band):
    assert model.band_search(MID, target) == band


def test_lock_word_interpolates_and_refuses_a_target_outside():
    oscillator = model.Oscillator.linear(6e9, 3e6, -1e5)
    assert model.lock_word(oscillator, 6e9 + 7.5e6) == pytest.approx(514.5)
    with pytest.raises(ValueError):
        model.lock_word(oscillator, 8e9)


# Garbled inputs

@pytest.mark.parametrize("make", [
    lambda: model.Oscillator(np.r_[np.full(1023, 6e9), np.nan], -1e5),
    lambda: model.Oscillator(np.full(1000, 6e9), -1e5),
    lambda: model.Oscillator(np.full(1024, 6e9), "fast"),
    lambda: model.Converter(np.r_[np.arange(15), 14] * 6.5e-12),
    lambda: model.Converter(np.arange(15) * 6.5e-12),
    lambda: model.Converter.uniform(-6.5e-12),
    lambda: model.Logic(256, 0, 0),
    lambda: model.Logic(0, 65536, 0),
    lambda: model.Logic(0, 0, 1 << 26),
    lambda: model.Logic(0, 0, 0, 2),
    lambda: model.Logic(1.5, 0, 0),
    lambda: model.Noise(ring_period_jitter=-1e-15),
    lambda: model.band_search(MID[::-1], 5e9),
    lambda: model.band_search(MID[:15], 5e9),
])
def test_garbled_input_fails(make):
    with pytest.raises(ValueError):
        make()


def test_run_refuses_bad_arguments(converter):
    oscillator, logic = ring(0.01, 0.3), model.Logic(62, 240, 512 << 16)
    for arguments in (dict(start_offset=np.nan), dict(start_offset=0.0, ref_offset=np.zeros(5)),
                      dict(start_offset=0.0, hold=(1024, 0)), dict(start_offset=0.0, hold=(512, 64))):
        with pytest.raises(ValueError):
            model.run(oscillator, converter, logic, RATIO, 40, **arguments)
    with pytest.raises(ValueError):
        model.run(oscillator, converter, logic, 25, 40, start_offset=0.0)


# Noise and edges

def test_noise_is_seeded_and_edges_are_n_to_a_div(converter):
    oscillator, logic = ring(0.018, 0.3), model.Logic(62, 240, 512 << 16)
    assert model.NO_NOISE == model.Noise(0.0, 0.0, 0.0)
    noise = model.Noise(ring_period_jitter=50e-15, ref_jitter=100e-15, threshold_noise=1e-12)
    first, again, other = (model.run(oscillator, converter, logic, RATIO, 50, start_offset=0.0, noise=noise,
                                     seed=seed, out_edges=True) for seed in (1, 1, 2))
    assert np.array_equal(first.div, again.div) and not np.array_equal(first.div, other.div)
    assert first.edges.size == 49 * RATIO + 1
    assert np.array_equal(first.edges[::RATIO], first.div)


# Logic against Icarus, vector for vector

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def thermometer(ones):
    return (1 << ones) - 1


def error_sequence(seed):
    """(rst_n, q, lead) per cycle: to the top, a reset, to the bottom, then anything."""
    generator = np.random.default_rng(seed)
    rows = [(0, thermometer(8), 0)] * 3

    def line(error, garbled=False):
        if garbled:
            return 1, int(generator.integers(0, 1 << 16)), int(generator.integers(0, 2))
        if abs(error) == 8:
            ends = [0x0000, 0xFFFF, 0x80FF, 0x00FE, 0xC000]
            return 1, ends[int(generator.integers(0, len(ends)))], int(error < 0)
        q = thermometer(8 - error)
        if generator.random() < 0.2 and -7 < error < 7:
            q ^= 3 << (7 - error)
        return 1, q, int(generator.integers(0, 2))

    rows += [line(int(e)) for e in generator.integers(-3, 9, 300)]
    rows += [(0, thermometer(8), 0)] * 2
    rows += [line(int(e)) for e in generator.integers(-8, 2, 400)]
    rows += [(0, int(generator.integers(0, 1 << 16)), 1)]
    rows += [line(int(e), generator.random() < 0.2) for e in generator.integers(-8, 9, 300)]
    return rows


def python_logic(rows, kp, ki, preset, gear):
    integral, accumulator, out = preset, 0, []
    for rst_n, q, lead in rows:
        ones = bin(q).count("1")
        _, p, integral, _, word, accumulator = loopmath.loop_core(
            bool(rst_n), ones, bool(q & 1), bool(q >> 15 & 1), bool(lead), kp, ki, preset, gear, integral, accumulator)
        out.append((loopmath.p_register(p), integral, word))
    return out


def icarus(folder, rows, kp, ki, preset, gear, text=None):
    vvp = folder / "tb_loop_vectors.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / BENCH), *(str(ROOT / n) for n in CORE)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    vectors, results = folder / "vectors.txt", folder / "results.txt"
    vectors.write_text(text if text is not None else "".join(f"{r:x} {q:04x} {lead:x}\n" for r, q, lead in rows))
    done = subprocess.run([tool("vvp"), "-n", str(vvp), f"+vectors={vectors}", f"+results={results}", f"+kp={kp}",
                           f"+ki={ki}", f"+preset={preset}", f"+gear={gear}"], capture_output=True, text=True, timeout=120)
    return done, results


@pytest.mark.parametrize("gear, kp, ki", [(0, 200, 65535), (1, 200, 9000)])
def test_logic_matches_icarus(tmp_path, gear, kp, ki):
    preset = (1021 << 16) | 0xA5C3
    rows = error_sequence(20261 + gear)
    done, results = icarus(tmp_path, rows, kp, ki, preset, gear)
    assert done.returncode == 0 and f"cycles = {len(rows)}" in done.stdout, done.stdout + done.stderr
    rtl = [tuple(int(v) for v in line.split()) for line in results.read_text().splitlines()]
    expected = python_logic(rows, kp, ki, preset, gear)
    assert len(rtl) == len(expected) == len(rows)
    mismatches = [k for k, (a, b) in enumerate(zip(rtl, expected)) if a != b]
    assert not mismatches, f"cycle {mismatches[0]}: RTL {rtl[mismatches[0]]}, Python {expected[mismatches[0]]}"

    # the sequence reaches both integral ends and the clamp at 1022
    integral = [row[1] for row in expected]
    words = [row[2] for row in expected]
    assert max(integral) == loopmath.INTEGRAL_FULL and min(integral) == 0
    assert 1022 in words and 0 in words


def code_word(error):
    """(q, lead) of a clean TDC word that decodes to `error`."""
    if error == 8:
        return 0x0000, 0
    if error == -8:
        return 0xFFFF, 1
    return thermometer(8 - error), error % 2


def every_code_rows(settle):
    """From each reset, `settle` cycles at error 0, then one code twice and its negative once."""
    rows = []
    for error in range(-8, 9):
        rows.append((0, thermometer(8), 0))
        rows += [(1, *code_word(0))] * settle
        rows += [(1, *code_word(error))] * 2 + [(1, *code_word(-error))]
    return rows


@pytest.mark.parametrize("gear, kp, ki", [(0, 255, 65535), (1, 255, 65535), (1, 62, 240), (0, 200, 9000)])
def test_every_code_matches_near_both_integral_ends(tmp_path, gear, kp, ki):
    step = ki * (16 if gear else 1)
    full = loopmath.INTEGRAL_FULL
    presets = [0, 1, 5 * step - 1, 5 * step, full, full - 1, full - 5 * step + 1, full - 5 * step, 700 << 16 | 0xA5C3]
    rows = every_code_rows(1) + every_code_rows(3)
    coded = [loopmath.tdc_decode(bin(q).count("1"), bool(q & 1), bool(q >> 15 & 1), bool(lead)) for _, q, lead in rows]
    assert sorted(set(coded)) == list(range(-8, 9))
    ends = set()
    for number, preset in enumerate(presets):
        folder = tmp_path / str(number)
        folder.mkdir()
        done, results = icarus(folder, rows, kp, ki, preset, gear)
        assert done.returncode == 0 and f"cycles = {len(rows)}" in done.stdout, done.stdout + done.stderr
        rtl = [tuple(int(v) for v in line.split()) for line in results.read_text().splitlines()]
        expected = python_logic(rows, kp, ki, preset, gear)
        assert len(rtl) == len(expected) == len(rows)
        mismatches = [k for k, (a, b) in enumerate(zip(rtl, expected)) if a != b]
        assert not mismatches, (f"preset {preset}, cycle {mismatches[0]}: RTL {rtl[mismatches[0]]}, "
                                f"Python {expected[mismatches[0]]}")
        ends |= {integral for _, integral, _ in expected if integral in (0, full)}
    assert ends == {0, full}


def test_icarus_bench_refuses_a_garbled_vector(tmp_path):
    done, _ = icarus(tmp_path, None, 62, 240, 512 << 16, 0, text="0 00ff 0\n1 00gf 0\n")
    assert done.returncode != 0


# Speed bench's log reading

def speed_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_speed", ROOT / "benches" / "model_speed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_speed_bench_reads_the_settling_log():
    bench = speed_bench()
    log = ("delta_ps = 6.904\ng_p = 0.011581\n"
           "# run 'settle' (behavioural ring and divider fitted at tt, TDC on transistors): 165176 points, 18.5 minutes\n")
    assert bench.settle_run(log) == (165176, 1110.0)
    assert bench.figure(log, "g_p") == 0.011581
    for broken in ("", log.replace("18.5", "x"), log + log.splitlines()[-1] + "\n"):
        with pytest.raises(ValueError):
            bench.settle_run(broken)
    with pytest.raises(ValueError):
        bench.figure(log, "g_i")


def test_the_response_under_noise_reads_the_loop_not_the_noise(converter):
    # the twin on the same noise record takes the noise's own wander out of the reading
    g_p, g_i = 0.018, 0.25
    gains = loopfit.gains(g_p, g_i)
    oscillator = ring(g_p, g_i)
    frequencies = np.geomspace(1e6, 2e7, 14)
    logic = model.Logic(gains.kp_code, gains.ki_code, 0)
    word = model.lock_word(oscillator, TARGET)
    noise = model.Noise(ring_period_jitter=60e-15, ring_flicker=3e7, ref_jitter=300e-15, threshold_noise=150e-15)
    linear = loopmath.bandwidth(frequencies, loopmath.linear_response(gains.kp_held * g_p, gains.ki_held * g_i,
                                                                      frequencies))
    readings = [loopmath.bandwidth(frequencies, model.closed_loop_response(
        oscillator, converter, logic, RATIO, word, frequencies, 3 * DELTA, seed=seed, noise=noise)) for seed in (1, 2, 3)]
    assert all(reading == pytest.approx(linear, rel=0.06) for reading in readings)
    assert max(readings) != min(readings)
    doubled = model.closed_loop_response(oscillator, converter, model.Logic(2 * gains.kp_code, 2 * gains.ki_code, 0),
                                         RATIO, word, frequencies, 3 * DELTA, seed=1, noise=noise)
    assert loopmath.bandwidth(frequencies, doubled) > 1.6 * linear
