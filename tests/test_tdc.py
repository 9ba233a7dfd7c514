import math
from pathlib import Path

import numpy as np
import pytest

from hakea import tdc

ROOT = Path(__file__).resolve().parent.parent

NESTED = """* two levels
.subckt inner vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=1 $ pull-down
Cw1 y vss {wire_cap}
.ends inner
.subckt outer vdd vss in out
X1 vdd vss in mid inner
X2 vdd vss mid out inner
Nload vss out vss vss nmos_lvt l=20n nfin=2
Cw1 mid vss {wire_cap}
.ends outer
"""


def probes_for(centre, delta, offsets):
    """Ones counts of an ideal converter whose level-L threshold is centre + (L - 8.5) delta."""
    thresholds = centre + (np.arange(1, 17) - 8.5) * delta
    return [int(np.sum(offset >= thresholds)) for offset in offsets]


# codes

def test_read_code_known_word():
    levels = [0.7] * 8 + [0.0] * 8
    word, ones = tdc.read_code(levels, 0.7)
    assert word == "0000000011111111"
    assert ones == 8


def test_read_code_msb_first():
    levels = [0.0] * 15 + [0.7]
    word, ones = tdc.read_code(levels, 0.7)
    assert word.startswith("1") and ones == 1


@pytest.mark.parametrize("levels", [[0.7] * 15, [0.7] * 15 + [0.35], [0.7] * 15 + [float("nan")]])
def test_read_code_garbled_fails(levels):
    with pytest.raises(tdc.MeasurementError):
        tdc.read_code(levels, 0.7)


def test_error_code_sign():
    assert tdc.error_code(5) == 3  # DIV late reads fewer ones, positive e
    assert tdc.error_code(10) == -2
    with pytest.raises(tdc.MeasurementError):
        tdc.error_code(17)


# threshold search

def test_boundary_brackets_known_threshold():
    offsets = [-3e-12, -1e-12, 1e-12, 3e-12]
    ones = [7, 7, 8, 8]
    assert tdc.boundary(offsets, ones, 8) == (-1e-12, 1e-12)


def test_boundary_order_of_probes_does_not_matter():
    offsets = [3e-12, -1e-12, 1e-12, -3e-12]
    ones = [8, 7, 8, 7]
    assert tdc.boundary(offsets, ones, 8) == (-1e-12, 1e-12)


def test_boundary_one_side_fails():
    with pytest.raises(tdc.NoBracket):
        tdc.boundary([1e-12, 2e-12], [8, 8], 8)


def test_boundary_disagreeing_probes_fail():
    with pytest.raises(tdc.MeasurementError, match="monotonic"):
        tdc.boundary([1e-12, 2e-12], [8, 7], 8)


def test_boundary_garbled_input_fails():
    with pytest.raises(tdc.MeasurementError):
        tdc.boundary([1e-12], [7, 8], 8)
    with pytest.raises(tdc.MeasurementError):
        tdc.boundary([], [], 8)


@pytest.mark.parametrize("centre", [3e-12, -3e-12])
def test_zero_centre_known_answer_and_sign(centre):
    delta = 6.5e-12
    offsets = list(np.arange(-20e-12, 20e-12, 0.25e-12))
    found, resolution = tdc.zero_centre(offsets, probes_for(centre, delta, offsets))
    assert found == pytest.approx(centre, abs=0.25e-12)
    assert resolution <= 0.25e-12


@pytest.mark.parametrize("delta", [5e-12, 9e-12])
def test_step_size_catches_factor_of_two(delta):
    offsets = list(np.arange(-40e-12, 40e-12, 0.5e-12))
    found = tdc.step_size(offsets, probes_for(1e-12, delta, offsets), range(6, 12))
    assert found == pytest.approx(delta, rel=0.03)


def test_step_size_falling_thresholds_fail():
    offsets = list(np.arange(-40e-12, 40e-12, 1e-12))
    ones = probes_for(0.0, 6e-12, offsets)
    with pytest.raises(tdc.MeasurementError):
        tdc.step_size([-x for x in offsets], ones, range(6, 12))


def test_next_probes_start_around_estimate():
    assert tdc.next_probes(2e-12, [], [], 8, 0.5e-12) == [1.5e-12, 2.5e-12]


def test_next_probes_move_past_one_sided_readings():
    later = tdc.next_probes(0.0, [0.0, 1e-12], [7, 7], 8, 0.5e-12)
    assert min(later) > 1e-12
    earlier = tdc.next_probes(0.0, [0.0, 1e-12], [8, 8], 8, 0.5e-12)
    assert max(earlier) < 0.0


def test_next_probes_split_wide_bracket_and_stop_when_narrow():
    split = tdc.next_probes(0.0, [-3e-12, 3e-12], [7, 8], 8, 0.5e-12)
    assert split == pytest.approx([-1e-12, 1e-12])
    assert tdc.next_probes(0.0, [-0.5e-12, 0.5e-12], [7, 8], 8, 0.5e-12) == []


def test_search_converges_on_a_shifted_converter():
    centre, delta, half = 2.3e-12, 6.5e-12, 0.75e-12
    offsets, ones = [], []
    estimates = [-5e-12, 1e-12]
    wanted = [probe for estimate in estimates for probe in tdc.next_probes(estimate, [], [], 0, half)]
    for _ in range(10):
        offsets += wanted
        ones += probes_for(centre, delta, wanted)
        wanted = []
        for level, estimate in zip((8, 9), estimates):
            wanted += tdc.next_probes(estimate, offsets, ones, level, half)
        if not wanted:
            break
    assert not wanted
    found, resolution = tdc.zero_centre(offsets, ones)
    assert abs(found - centre) <= resolution + 1e-15
    assert resolution <= half * (1 + 1e-6)


# statistics

def test_static_error_known_answer():
    mean, sigma, worst = tdc.static_error([1e-12, 3e-12])
    assert mean == pytest.approx(2e-12)
    assert sigma == pytest.approx(math.sqrt(2) * 1e-12)
    assert worst == pytest.approx(2e-12 + 3 * math.sqrt(2) * 1e-12)


def test_static_error_takes_magnitude_of_negative_mean_in_either_order():
    positive = tdc.static_error([1e-12, 3e-12, 2e-12])[2]
    assert tdc.static_error([-3e-12, -1e-12, -2e-12])[2] == pytest.approx(positive)
    assert tdc.static_error([-2e-12, -1e-12, -3e-12])[2] == pytest.approx(positive)


def test_static_error_scales_with_sigma():
    rng = np.random.default_rng(3)
    draws = rng.normal(0.0, 1e-12, 400)
    narrow = tdc.static_error(draws)[1]
    wide = tdc.static_error(2 * draws)[1]
    assert wide / narrow == pytest.approx(2.0)
    assert narrow == pytest.approx(1e-12, rel=0.15)


@pytest.mark.parametrize("values", [[1e-12], [], [1e-12, float("nan")]])
def test_static_error_garbled_fails(values):
    with pytest.raises(tdc.MeasurementError):
        tdc.static_error(values)


# waveforms

def test_crossing_interpolates_a_ramp():
    time = np.linspace(0, 10e-12, 11)
    value = np.linspace(0, 1, 11)
    assert tdc.crossing(time, value, 0.35, 0.0) == pytest.approx(3.5e-12)
    with pytest.raises(tdc.MeasurementError):
        tdc.crossing(time, value, 0.35, 0.0, rising=False)


# netlists and mismatch

def test_flatten_expands_nested_cells_with_unique_names():
    flat = tdc.flatten(NESTED)
    assert ".subckt inner" not in flat
    devices = [line.split() for line in flat.splitlines() if line.startswith("N")]
    names = [words[0] for words in devices]
    assert len(names) == 5 and len(set(names)) == 5
    first = next(words for words in devices if words[0] == "N1_p")
    assert first[1:5] == ["mid", "in", "vdd", "vdd"]
    second = next(words for words in devices if words[0] == "N2_n")
    assert second[1:5] == ["out", "mid", "vss", "vss"]


def test_mismatch_touches_every_device_with_a_fixed_seed():
    text, draws = tdc.with_mismatch(NESTED, 0.015, seed=4)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == len(draws) == 5
    assert all("delvtrand=" in line for line in devices)
    again, _ = tdc.with_mismatch(NESTED, 0.015, seed=4)
    other, _ = tdc.with_mismatch(NESTED, 0.015, seed=5)
    assert again == text and other != text


def test_mismatch_sigma_is_applied():
    cells = ".subckt many a\n" + "".join(f"N{k} a a a a nmos_lvt l=20n nfin=1\n" for k in range(2000)) + ".ends many\n"
    _, draws = tdc.with_mismatch(cells, 0.015, seed=1)
    assert np.std(draws) == pytest.approx(0.015, rel=0.05)
    with pytest.raises(tdc.MeasurementError):
        tdc.with_mismatch(cells, 0.0, seed=1)


@pytest.mark.parametrize("broken", [
    ".subckt a x\nN1 x x x x nmos_lvt l=20n nfin=1\n",
    ".subckt a x y\n.ends a\n.subckt b p\nX1 p a\n.ends b\n",
    "N1 x x x x nmos_lvt l=20n nfin=1\n",
])
def test_flatten_garbled_netlist_fails(broken):
    with pytest.raises(tdc.MeasurementError):
        tdc.flatten(broken)


def test_tdc_cell_flattens_with_its_ports():
    text = (ROOT / "spice" / "tdc.sp").read_text()
    cells = tdc.parse_subcircuits(text)
    ports = cells["tdc"][0]
    assert ports == ["vdd", "vss", "ref", "div"] + [f"q{k}" for k in range(15, -1, -1)] + ["lead"]
    flat = tdc.flatten(text)
    devices = [line for line in flat.splitlines() if line.startswith("N")]
    # 17 sense amplifiers of 11, 17 hold latches of 10, the two lines (64) and their gate loads, one
    # on and one off on each node (64), the REF path (14), the clock's NAND (6) and its two delays
    # (14), the pulse (6), and the lead flop's clock and latch (8)
    assert len(devices) == 17 * 11 + 17 * 10 + 64 + 64 + 14 + 6 + 14 + 6 + 8
    assert all("l=20n" in line and "nfin=" in line for line in devices)


# operating points

SOLUTION_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xtdc.xs0.tail                         0.679895
q0                                    0.337379
vdd#branch                        -0.000180725


No. of Data Rows : 713
"""


def test_initial_solution_reads_nodes_and_drops_branches():
    found = tdc.initial_solution(SOLUTION_LOG)
    assert found == {"vdd": 0.7, "xtdc.xs0.tail": 0.679895, "q0": 0.337379}


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 713\n",
    SOLUTION_LOG.replace("0.679895", "0.67x"),
    SOLUTION_LOG.replace("q0                                    0.337379", "q0 0.337379 extra"),
    SOLUTION_LOG.replace("0.679895", "nan"),
    "Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n\n",
    "Initial Transient Solution\n--------------------------\n",
])
def test_initial_solution_garbled_or_missing_fails(log):
    with pytest.raises(tdc.MeasurementError):
        tdc.initial_solution(log)


def test_flat_node_follows_flatten():
    assert tdc.flat_node("xtdc.xs0.tail") == "xtdc.s0_tail"
    assert tdc.flat_node("xtdc.xlead_hold.qb") == "xtdc.lead_hold_qb"
    assert tdc.flat_node("xtdc.a0") == "xtdc.a0"
    assert tdc.flat_node("Q0") == "q0"
    flat = tdc.flatten((ROOT / "spice" / "tdc.sp").read_text())
    nets = {word for line in flat.splitlines() if line.startswith("N") for word in line.split()[1:5]}
    for name in ("xtdc.xs0.tail", "xtdc.xlead_sense.xl", "xtdc.xh15.sq"):
        assert tdc.flat_node(name).split(".", 1)[1] in nets


@pytest.mark.parametrize("name", ["xtdc..tail", "xtdc.s0.tail", "xtdc.x.tail", ""])
def test_flat_node_garbled_fails(name):
    with pytest.raises(tdc.MeasurementError):
        tdc.flat_node(name)


def test_nodeset_lines_known_text():
    text = tdc.nodeset_lines({"xtdc.s0_tail": 0.679895, "q0": 3.2e-7})
    assert text == ".nodeset v(xtdc.s0_tail)=6.798950e-01\n.nodeset v(q0)=3.200000e-07\n"
    with pytest.raises(tdc.MeasurementError):
        tdc.nodeset_lines({"q0": float("inf")})


def test_initial_condition_lines_known_text():
    assert tdc.nodeset_lines({"q0": 0.35, "ref": 0.0}, ".ic") == ".ic v(q0)=3.500000e-01\n.ic v(ref)=0.000000e+00\n"
    with pytest.raises(ValueError):
        tdc.nodeset_lines({"q0": 0.35}, ".options")


def test_missing_nodesets_named():
    log = ("Warning : Nodeset on non-existent node - xtdc.s0_tial, ignored\n"
           "   Please check line .nodeset v(xtdc.s0_tial)=0.68\n")
    assert tdc.missing_nodesets(log) == ["xtdc.s0_tial"]
    held = ("Warning : IC on non-existent node - xtdc.a17, ignored\n"
            "   Please check line .ic v(xtdc.a17)=0.7\n")
    assert tdc.missing_nodesets(held) == ["xtdc.a17"]
    assert tdc.missing_nodesets(SOLUTION_LOG) == []
