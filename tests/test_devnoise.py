"""Device noise from frozen bias points: raw files, grouping, fits, the edge formula and one run."""

import math
from pathlib import Path

import numpy as np
import pytest

from hakea import devnoise, ringdeck, spice

CASES = Path(__file__).parent / "cases"
RAW = CASES / "devnoise_noise1.txt"
BOLTZMANN = 1.380649e-23


# Raw files and device totals

def test_parser_keeps_device_totals_only():
    frequency, devices = devnoise.contributions(devnoise.read_raw(RAW))
    assert frequency.tolist() == [1e4, 1e6, 1e10]
    assert sorted(devices) == ["n.xring.nn3", "r.xdiv.r1", "rband0"]
    assert devices["n.xring.nn3"].tolist() == pytest.approx([4e-11, 4e-12, 2e-12], rel=1e-12)
    assert devices["r.xdiv.r1"].tolist() == pytest.approx([3e-12, 3e-12, 4e-12], rel=1e-12)


def test_groups_add_squares_by_block():
    _, devices = devnoise.contributions(devnoise.read_raw(RAW))
    groups = devnoise.by_group(devices)
    assert sorted(groups) == ["controls", "restorers", "ring"]
    assert groups["ring"].tolist() == pytest.approx([1.6e-21, 1.6e-23, 4e-24], rel=1e-12)
    assert groups["restorers"].tolist() == pytest.approx([9e-24, 9e-24, 1.6e-23], rel=1e-12)
    assert groups["controls"].tolist() == pytest.approx([0, 1e-24, 4e-24], rel=1e-12)
    assert ringdeck.group_of("n.xtdc.nla0") == "other"


def test_group_with_no_noise_is_left_out():
    devices = {"n.xring.np1": np.array([1e-12, 1e-12]), "n.xidac.npb": np.zeros(2)}
    assert list(devnoise.by_group(devices)) == ["ring"]


def _vectors():
    return devnoise.read_raw(RAW)


@pytest.mark.parametrize("keep, match", [
    (lambda name: name != "onoise_spectrum", "onoise_spectrum"),
    (lambda name: name != "frequency", "frequency"),
    (lambda name: name in ("frequency", "onoise_spectrum"), "no device"),
    (lambda name: name != "onoise_rband0", "add up"),
])
def test_missing_vectors_fail(keep, match):
    vectors = [(name, values) for name, values in _vectors() if keep(name)]
    with pytest.raises(ValueError, match=match):
        devnoise.contributions(vectors)


@pytest.mark.parametrize("bad", [-1e-12, float("nan")])
def test_negative_or_nan_density_fails(bad):
    vectors = [(name, values.copy()) for name, values in _vectors()]
    for name, values in vectors:
        if name == "onoise_r.xdiv.r1":
            values[1] = bad
    with pytest.raises(ValueError, match="r.xdiv.r1"):
        devnoise.contributions(vectors)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(RAW.read_text().replace("3.990000000000000e-11", "3.99O000000000000e-11"))
    with pytest.raises(ValueError, match="garbled number"):
        devnoise.read_raw(path)


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.read_text().rsplit(" 2\t", 1)[0])
    with pytest.raises(ValueError, match="values for 3 points"):
        devnoise.read_raw(path)


def test_file_without_values_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text(RAW.read_text().split("Values:")[0])
    with pytest.raises(ValueError, match="no Binary"):
        devnoise.read_raw(path)


# White and flicker

FREQUENCY = np.logspace(4, 11, 15)


@pytest.mark.parametrize("white, coefficient", [(3e-22, 1e-16), (1e-16 / 1e6, 3e-22 * 1e6)])
def test_white_and_flicker_recovered(white, coefficient):
    found = devnoise.white_and_flicker(FREQUENCY, white + coefficient / FREQUENCY, 6e9)
    assert found.white == pytest.approx(white, rel=0.02)
    assert found.flicker == pytest.approx(coefficient, rel=0.02)


def test_swapped_spectra_give_swapped_answers():
    first = devnoise.white_and_flicker(FREQUENCY, 2e-22 + 5e-17 / FREQUENCY, 6e9)
    second = devnoise.white_and_flicker(FREQUENCY, 5e-22 + 2e-16 / FREQUENCY, 6e9)
    again = [devnoise.white_and_flicker(FREQUENCY, spectrum, 6e9)
             for spectrum in (5e-22 + 2e-16 / FREQUENCY, 2e-22 + 5e-17 / FREQUENCY)]
    assert [*again[0], *again[1]] == pytest.approx([*second, *first], rel=1e-9)
    assert first.flicker == pytest.approx(5e-17, rel=0.02)
    assert second.flicker == pytest.approx(2e-16, rel=0.02)


def test_high_pass_spectrum_has_no_flicker():
    rising = 1e-24 * (FREQUENCY / 1e9) ** 2 / (1 + (FREQUENCY / 1e9) ** 2)
    assert devnoise.white_and_flicker(FREQUENCY, rising, 6e9).flicker == 0


def test_density_is_read_in_log_log():
    assert devnoise.density_at([1e8, 1e10], [1e-20, 1e-24], 1e9) == pytest.approx(1e-22, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        devnoise.density_at([1e8, 1e10], [1e-20, 1e-24], 2e10)


def test_lowpass_fit_recovers_level_flicker_and_pole():
    spectrum = (1.2e-20 + 3e-15 / FREQUENCY) / (1 + (FREQUENCY / 2.5e5) ** 2)
    white, coefficient, pole = devnoise.lowpass_fit(FREQUENCY, spectrum)
    assert white == pytest.approx(1.2e-20, rel=0.02)
    assert coefficient == pytest.approx(3e-15, rel=0.02)
    assert pole == pytest.approx(2.5e5, rel=0.05)


def test_lowpass_fit_without_pole():
    white, coefficient, pole = devnoise.lowpass_fit(FREQUENCY, 1e-22 + 2e-16 / FREQUENCY)
    assert (white, coefficient) == pytest.approx((1e-22, 2e-16), rel=0.02)
    assert pole > 1e10


def test_totals_add():
    assert devnoise.total([devnoise.Source(1e-22, 2e-16), devnoise.Source(3e-22, 0)]) == pytest.approx((4e-22, 2e-16))
    with pytest.raises(ValueError):
        devnoise.total([])


# Integral DAC groups

@pytest.mark.parametrize("device, group", [
    ("n.xidac.npb", "idac_base"), ("r.xidac.ru30", "idac_cells"), ("n.xidac.nsb0", "idac_cells"),
    ("n.xidac.npw7", "idac_cells"), ("n.xidac.npk", "idac_cascode"), ("n.xidac.nnd", "idac_cascode"),
    ("n.xbias.nn2", "bias"), ("r.xbias.rb", "bias"), ("r.xbias.rf", "bias_filter"),
    ("n.xring.np1", None), ("rband0", None)])
def test_dac_groups(device, group):
    assert devnoise.dac_group(device) == group


def test_unknown_dac_device_fails():
    with pytest.raises(ValueError, match="no integral DAC group"):
        devnoise.dac_group("n.xidac.nzz1")


# Bias points

def test_cycle_samples_of_a_three_phase_wave():
    frequency = 5e9
    time = np.linspace(0, 2e-9, 20001)
    waves = {f"n{k + 1}": 0.2 + 0.2 * np.sin(2 * np.pi * (frequency * time - k / 3)) for k in range(3)}
    waves["vring"] = np.full_like(time, 0.4)
    samples, found = devnoise.cycle_samples(time, waves, 1.95e-9)
    assert found == pytest.approx(frequency, rel=1e-4)
    assert len(samples) == 16
    assert samples[0]["n1"] == pytest.approx(0.2, abs=2e-3)
    assert samples[4]["n1"] == pytest.approx(0.4, abs=2e-3)
    assert samples[-1]["time"] < 1.95e-9


def test_ring_nodes_refuses_bad_samples(tmp_path):
    sample = {"phase": 0, "n1": 0.1, "n2": 0.2, "n3": 0.3, "vring": 0.38}
    start = {"xbias.pg": 0.28}
    with pytest.raises(ValueError, match="15 samples"):
        devnoise.ring_nodes("h", "n", tmp_path, "ring", 2, 556, [sample] * 15, 6e9, [start] * 15)
    with pytest.raises(ValueError, match="15 starts"):
        devnoise.ring_nodes("h", "n", tmp_path, "ring", 2, 556, [sample] * 16, 6e9, [start] * 15)
    broken = [sample] * 15 + [{key: value for key, value in sample.items() if key != "vring"}]
    with pytest.raises(ValueError, match="sample 15"):
        devnoise.ring_nodes("h", "n", tmp_path, "ring", 2, 556, broken, 6e9, [start] * 16)


# Correlation of one device's outputs

@pytest.mark.parametrize("summed, expected", [(1.0, -1.0), (3.0, 1.0), (math.sqrt(5), 0.0), (math.sqrt(7), 0.5)])
def test_correlation_of_two_outputs_from_their_sum(summed, expected):
    amplitudes = np.array([[2.0, 2.0], [0.0, 0.0], [1.0, 1.0], [1e-3, 1e-3]])
    found = devnoise.output_correlations(amplitudes, np.full(2, summed))
    assert found == pytest.approx([1.0, 0.0, expected, 0.0], abs=1e-6)
    # the larger output is the main one, whichever comes first
    swapped = devnoise.output_correlations(amplitudes[[2, 1, 0, 3]], np.full(2, summed))
    assert swapped == pytest.approx([expected, 0.0, 1.0, 0.0], abs=1e-6)


def test_correlation_that_cannot_be_read_fails():
    with pytest.raises(ValueError, match="3 held nodes"):
        devnoise.output_correlations(np.array([[2.0], [1.0], [1.0], [0.0]]), np.array([4.0]))
    with pytest.raises(ValueError, match="outside -1 to"):
        devnoise.output_correlations(np.array([[2.0], [1.0], [0.0], [0.0]]), np.array([10.0]))
    with pytest.raises(ValueError, match="shape"):
        devnoise.output_correlations(np.array([[2.0], [1.0]]), np.array([1.0, 2.0]))
    assert not devnoise.output_correlations(np.zeros((4, 3)), np.zeros(3)).any()


# Edges

def test_edge_formula():
    assert devnoise.edge_jitter(4e-24, 100e-6, 10e-12) == pytest.approx(math.sqrt(2e-35) / 1e-4, rel=1e-12)
    assert devnoise.edge_jitter(4e-24, 50e-6, 10e-12) == pytest.approx(2 * devnoise.edge_jitter(4e-24, 100e-6, 10e-12))
    with pytest.raises(ValueError):
        devnoise.edge_jitter(4e-24, 0, 10e-12)
    with pytest.raises(ValueError):
        devnoise.edge_jitter(-4e-24, 1e-4, 10e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_times_of_a_ramp(rising):
    time = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((time - 40e-12) / 20e-12, 0, 1) * 0.7
    wave = ramp if rising else 0.7 - ramp
    moment, edge = devnoise._edge_times(time, wave, 0.7, 100e-12, rising)
    assert moment == pytest.approx(50e-12, rel=1e-6)
    assert edge == pytest.approx(12e-12, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        devnoise._edge_times(time, wave, 0.7, 100e-12, not rising)


# One real run

RESISTOR = """* held resistor
.temp 27
.subckt load a
R1 a 0 {ohms}
.ends
Xring n1 load
Vhn1 n1 0 0.3
Hsn1 sn1 0 Vhn1 1
Iinn1 0 n1 dc 0 ac 1
.control
noise v(sn1) Iinn1 dec 2 1e4 1e11 1
setplot noise1
write held.raw
.endc
.end
"""


def test_held_resistor_reads_its_thermal_noise(tmp_path, ngspice_tools):
    ohms = 2000.0
    spice.run(RESISTOR.format(ohms=ohms), tmp_path, "held", minutes=0.5)
    frequency, devices = devnoise.contributions(devnoise.read_raw(tmp_path / "held.raw"))
    groups = devnoise.by_group(devices)
    assert list(groups) == ["ring"]
    expected = 4 * BOLTZMANN * 300.15 / ohms
    assert devnoise.density_at(frequency, groups["ring"], 6e9) == pytest.approx(expected, rel=0.01)
    assert devnoise.white_and_flicker(frequency, groups["ring"], 6e9) == pytest.approx((expected, 0), rel=0.01)


# Frozen decks start from the transient

LATCH = """* latch {name}
.model nch nmos level=1 vto=0.4 kp=200u
.model pch pmos level=1 vto=-0.4 kp=100u
.subckt inv in out vdd
Mp out in vdd vdd pch w=2u l=0.5u
Mn out in 0 0 nch w=1u l=0.5u
.ends
.subckt cell q vdd
Xa q mid vdd inv
Xb mid q vdd inv
.ends
Vdd vdd 0 1.2
Xlatch q vdd cell
{body}
.end
"""


def test_frozen_deck_starts_every_node_from_the_transient(tmp_path, ngspice_tools):
    # A kick sets the latch with q high. Started from the transient's nodes, the operating point
    # finds that state; started from nothing, it finds the latch's balanced point.
    kick = "Ikick 0 q pulse(0 200u 1n 0.1n 0.1n 1n)\n.ic v(q)=0 v(xlatch.mid)=1.2\n"
    transient = kick + ".tran 10p 5n\n.save all\n.control\nset filetype=binary\nrun\nwrite latch.raw\n.endc"
    spice.run(LATCH.format(name="transient", body=transient), tmp_path, "transient", minutes=0.5)
    (start,), _ = devnoise.snapshot(devnoise.read_raw(tmp_path / "latch.raw"), [4.5e-9])
    assert set(start) == {"vdd", "q", "xlatch.mid"}
    lines = devnoise.nodeset_lines(start, ["vdd"])
    assert " ".join(lines).split()[1:] == [f"v(q)={start['q']:.9g}", f"v(xlatch.mid)={start['xlatch.mid']:.9g}"]

    found = {}
    for label, nodeset in (("started", "\n".join(lines)), ("bare", "")):
        body = nodeset + "\n.control\nop\nlet q = v(q)\nlet mid = v(xlatch.mid)\nprint q mid\n.endc"
        log = spice.run(LATCH.format(name=label, body=body), tmp_path, label, minutes=0.5)
        found[label] = spice.values(log)
    assert found["started"]["q"] > 1.1 and found["started"]["mid"] < 0.1
    assert 0.2 < found["bare"]["q"] < 1.0


def test_frozen_ring_deck_sets_every_node_but_the_held_and_the_loads():
    start = {"n1": 0.1, "vring": 0.38, "vdd": 0.7, "xbias.pg": 0.281, "xbias.xfilter.mid": 0.5, "xidac.pc": 0.23,
             "xring.xs1.x": 0.2, "pre_out": 0.7, "xpre.q2": 0.1, "clk_div": 0.6}
    lines = devnoise._frozen_deck("h.spice", "c.spice", 2, 556, {"n1": 0.1, "vring": 0.38}, ("n1", "vring"), "f", start)
    set_nodes = dict(pair.split("=") for line in lines if line.startswith(".nodeset") for pair in line.split()[1:])
    assert set_nodes == {f"v({node})": f"{start[node]:.9g}"
                         for node in ("xbias.pg", "xbias.xfilter.mid", "xidac.pc", "xring.xs1.x", "clk_div")}
    assert not any("noopiter" in line for line in lines)
    assert "Vhn1 n1 0 0.1" in lines and "Vhvring vring 0 0.38" in lines
    with pytest.raises(ValueError, match="not finite"):
        devnoise.nodeset_lines({"q": math.nan})
    with pytest.raises(ValueError, match="no node voltage"):
        devnoise.nodeset_lines({"q": 0.1}, ["q"])


def test_snapshot_reads_nodes_at_moments_and_refuses_what_it_cannot():
    time = np.linspace(0, 1e-9, 101)
    vectors = [("time", time), ("v(a)", 2e9 * time), ("v(x.b)", np.full_like(time, 0.3)), ("v(x.m#int)", time),
               ("i(vdd)", time)]
    (first, second), average = devnoise.snapshot(vectors, [0.25e-9, 0.5e-9], average=True)
    assert first == pytest.approx({"a": 0.5, "x.b": 0.3}) and second["a"] == pytest.approx(1.0)
    assert average == pytest.approx({"a": 1.0, "x.b": 0.3})
    later, none = devnoise.snapshot(vectors, [0.6e-9, 0.2e-9])
    assert later[0]["a"] == pytest.approx(1.2) and none is None
    for moments in ([1.5e-9], [], [math.nan]):
        with pytest.raises(ValueError):
            devnoise.snapshot(vectors, moments)
    with pytest.raises(ValueError, match="in order"):
        devnoise.snapshot(vectors, [0.6e-9, 0.2e-9], average=True)
    with pytest.raises(ValueError, match="no time"):
        devnoise.snapshot(vectors[1:], [0.5e-9])
    with pytest.raises(ValueError, match="not finite"):
        devnoise.snapshot(vectors[:1] + [("v(a)", time * np.nan)], [0.5e-9])
