"""The TDC word bench's measurements and the kit cell that loads the TDC's outputs."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from hakea import kitcell, tdc

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# kit cells

EXTRACTED = """* a made-up cell in the kit's extracted form
.subckt PM_CELL%A vss 5 6 7 1
c1 1 vss 0.1f $X=0.0 $Y=0.0
r1 5 1 10.0 $w=1e-08 $l=1e-08
+ $X=0.0 $Y=0.0
r2 1 6 12.0
r3 7 1 12.0
.ends

.subckt CELL VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
x_PM_CELL%A vss A N_M0_g N_M1_g
+ N_A_1 PM_CELL%A
cc_1 Y N_A_1 0.2f $X=0.1 $Y=0.1
.ends
"""


def test_cell_flat_with_resistors_merged():
    text = kitcell.cell("CELL", EXTRACTED)
    lines = text.splitlines()
    assert lines[0] == ".subckt CELL vss vdd a y"
    assert lines[-1] == ".ends"
    devices = [line for line in lines if line.startswith("N")]
    # both gates are the input port once the extraction's resistors are shorts
    assert devices == ["N_n0 y a vss vss nmos_rvt l=2e-08 nfin=2", "N_n1 y a vdd vdd pmos_rvt l=2e-08 nfin=2"]
    capacitors = sorted(line.split()[1:] for line in lines if line.startswith("C"))
    assert capacitors == [["a", "vss", "0.1f"], ["y", "a", "0.2f"]]
    assert "$" not in text and "%" not in text and " w=" not in text


def test_cell_missing_or_broken_fails():
    with pytest.raises(kitcell.CellError):
        kitcell.cell("NOCELL", EXTRACTED)
    with pytest.raises(kitcell.CellError):
        kitcell.cell("CELL", EXTRACTED.replace(".subckt PM_CELL%A", ".subckt PM_OTHER%A"))
    with pytest.raises(kitcell.CellError):
        kitcell.cell("CELL", EXTRACTED.replace("x_PM_CELL%A vss A N_M0_g N_M1_g", "x_PM_CELL%A vss A N_M0_g"))
    with pytest.raises(kitcell.CellError):
        kitcell.cell("CELL", EXTRACTED.rstrip()[: -len(".ends")])


def test_kit_netlist_needs_the_kit(tmp_path):
    with pytest.raises(kitcell.CellError):
        kitcell.kit_netlist(tmp_path / "nokit")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_kit_buffer_has_its_six_fins_pairs():
    text = kitcell.cell(kitcell.LOAD_CELL, kitcell.kit_netlist().read_text())
    devices = [line.split() for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 6
    assert sum(int(words[-1].split("=")[1]) for words in devices) == 16
    assert {words[2] for words in devices if words[-1] == "nfin=2"} == {"a"}


def test_logic_input_lines_load_each_net(tmp_path):
    lines = kitcell.logic_input_lines(["q0", "lead"], tmp_path / "cell.spice")
    assert lines[0] == f".include {tmp_path / 'cell.spice'}"
    assert "Xport_q0 0 vlogic q0 port_q0 BUFx2_ASAP7_75t_R" in lines
    assert "Cport_lead lead 0 1.5e-15" in lines


# word reading

def test_is_thermometer():
    assert tdc.is_thermometer("0000000000000111")
    assert tdc.is_thermometer("0" * 16) and tdc.is_thermometer("1" * 16)
    assert not tdc.is_thermometer("0000000000001011")
    assert not tdc.is_thermometer("1000000000000000")
    with pytest.raises(tdc.MeasurementError):
        tdc.is_thermometer("0101")
    with pytest.raises(tdc.MeasurementError):
        tdc.is_thermometer("000000000000002x")


def test_settled_after_last_crossing():
    time = np.linspace(0, 100e-12, 101)
    early = np.where(time < 20e-12, 0.0, 0.7)
    late = np.where(time < 60e-12, 0.7, 0.0)
    assert tdc.settled_after(time, [early, late], 0.7, 10e-12, 90e-12) == pytest.approx(60e-12, abs=1.1e-12)
    assert tdc.settled_after(time, [late, early], 0.7, 10e-12, 90e-12) == pytest.approx(60e-12, abs=1.1e-12)
    assert tdc.settled_after(time, [early], 0.7, 30e-12, 90e-12) == 30e-12
    with pytest.raises(tdc.MeasurementError):
        tdc.settled_after(time, [early[:50]], 0.7, 10e-12, 90e-12)


def words_of(bench, counts, leads=None):
    """Ideal words for a program: end cases as due, ladder steps from `counts` by ladder index."""
    words = []
    for offset, ones, lead, index in bench.word_program():
        if ones is None:
            ones = counts(index, offset)
        lead = int(offset > 0) if lead is None else lead
        words.append(("0" * (16 - ones) + "1" * ones, ones, lead))
    return words


def ideal(delta):
    return lambda index, offset: int(np.clip(np.floor(offset / delta + 8.5), 0, 16))


def test_judge_words_ideal_converters(bench):
    for delta in (5.15e-12, 6.9e-12, 9.99e-12):
        errors, missing, lines = bench.judge_words(bench.word_program(), words_of(bench, ideal(delta)))
        assert errors == 0, [line for line in lines if "ERROR" in line]
        assert missing == 0


def test_judge_words_catches_a_stuck_latch(bench):
    """A word of 16 ones with lead 1 from the first full word on, as the latch read at ff_cold."""
    program = bench.word_program()
    words = words_of(bench, ideal(5.15e-12))
    first_full = next(k for k, entry in enumerate(program) if entry[1] == 16)
    stuck = words[:first_full] + [("1" * 16, 16, 1)] * (len(words) - first_full)
    errors, _, _ = bench.judge_words(program, stuck)
    assert errors > len(program) // 3


def test_judge_words_catches_one_tap_that_keeps_a_one(bench):
    program = bench.word_program()
    words = words_of(bench, ideal(6.9e-12))
    held = []
    for (offset, _, _, index), (word, ones, lead) in zip(program, words):
        if index is not None and offset < 0 and ones < 12:
            word = word[:3] + "1" + word[4:]
        held.append((word, word.count("1"), lead))
    errors, _, lines = bench.judge_words(program, held)
    assert errors >= 10
    assert any("thermometer" in line for line in lines)


def test_judge_words_order_and_sign(bench):
    program = bench.word_program()
    words = words_of(bench, ideal(6.9e-12))
    # a late step that reads two codes more than the zero step after it
    late = next(k for k, entry in enumerate(program) if entry[3] is not None and entry[0] < -20e-12)
    ones = words[late][1] + 10
    words[late] = ("0" * (16 - ones) + "1" * ones, ones, words[late][2])
    errors, _, lines = bench.judge_words(program, words)
    assert errors >= 1 and any("order" in line for line in lines)
    # lead against the offset's sign on an early step
    words = words_of(bench, ideal(6.9e-12))
    early = next(k for k, entry in enumerate(program) if entry[3] is not None and entry[0] > 40e-12)
    words[early] = (words[early][0], words[early][1], 0)
    errors, _, _ = bench.judge_words(program, words)
    assert errors == 1


def test_judge_words_missing_edge_codes_and_garbled(bench):
    program = bench.word_program()
    coarse = lambda index, offset: int(np.clip(np.floor(offset / 12e-12 + 8.5), 2, 14))  # noqa: E731
    _, missing, _ = bench.judge_words(program, words_of(bench, coarse))
    assert missing == 2
    words = words_of(bench, ideal(6.9e-12))
    words[10] = (None, None, None)
    errors, _, _ = bench.judge_words(program, words)
    assert errors == 1
    with pytest.raises(tdc.MeasurementError):
        bench.judge_words(program, words[:-1])


def test_write_margin_known_edges(bench):
    time = np.linspace(0, 200e-12, 2001)
    pulse = np.interp(time, [0, 40e-12, 50e-12, 200e-12], [0.7, 0.7, 0.0, 0.0])
    clk = np.interp(time, [0, 80e-12, 90e-12, 200e-12], [0.7, 0.7, 0.0, 0.0])
    # pulse through 0.07 V at 49 ps, clk through 0.63 V at 81 ps
    assert bench.write_margin(time, pulse, clk, 0.7, [10e-12]) == pytest.approx(32e-12, abs=0.2e-12)
    # the two swapped: clk falls first, a negative margin, the race that lost the word
    assert bench.write_margin(time, clk, pulse, 0.7, [10e-12]) == pytest.approx(-48e-12, abs=0.2e-12)
    with pytest.raises(tdc.MeasurementError):
        bench.write_margin(time, pulse, clk, 0.7, [])
    with pytest.raises(tdc.MeasurementError):
        bench.write_margin(time, pulse, clk, 0.7, [150e-12])


def test_read_waves_checks_the_run(bench, tmp_path):
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(tmp_path / "run.txt", np.column_stack([time, time * 2, time, time * 3]))
    found_time, wave = bench.read_waves(tmp_path, "run", ["a", "b"], 1e-9)
    assert found_time[-1] == pytest.approx(1e-9)
    assert wave["b"][-1] == pytest.approx(3e-9) and wave["a"][-1] == pytest.approx(2e-9)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_waves(tmp_path, "run", ["a", "b", "c"], 1e-9)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_waves(tmp_path, "run", ["a", "b"], 2e-9)
    with pytest.raises((bench.spice.SimulationError, OSError)):
        bench.read_waves(tmp_path, "none", ["a"], 1e-9)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_write_cell_replaces_whole_and_keeps_same(tmp_path):
    path = kitcell.write_cell(kitcell.LOAD_CELL, tmp_path)
    text = path.read_text()
    assert text.startswith("* BUFx2_ASAP7_75t_R") and text.rstrip().endswith(".ends")
    before = path.stat().st_mtime_ns
    assert kitcell.write_cell(kitcell.LOAD_CELL, tmp_path) == path
    assert path.stat().st_mtime_ns == before
    path.write_text("* garbled\n")
    kitcell.write_cell(kitcell.LOAD_CELL, tmp_path)
    assert path.read_text() == text
    assert [p.name for p in tmp_path.iterdir()] == [path.name]
