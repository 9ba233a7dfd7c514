"""The side-by-side figures of two sign-off runs, written by doc/ci_time_figures.py."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "ci_time_figures.py"
HEADER = "row,where,value,unit,netlist\n"


def figures():
    spec = importlib.util.spec_from_file_location("ci_time_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(folder, name, lines):
    path = folder / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def verdicts(tmp_path, before, after):
    module = figures()
    lines = module.compare(module.read_values(write(tmp_path, "before.csv", before)),
                           module.read_values(write(tmp_path, "after.csv", after)))
    return {(line[0], line[1]): line for line in lines}


def test_relative_tolerance_catches_a_factor_of_two(tmp_path):
    found = verdicts(tmp_path, ["bandwidth_low,tt,3.9,MHz,schematic", "bandwidth_low,ss_hot,4.0,MHz,schematic"],
                     ["bandwidth_low,tt,3.95,MHz,schematic", "bandwidth_low,ss_hot,8.0,MHz,schematic"])
    assert found["bandwidth_low", "tt"][7] == "within"
    assert found["bandwidth_low", "tt"][5] == "+1.282%"
    assert found["bandwidth_low", "ss_hot"][7] == "OUTSIDE"
    assert found["bandwidth_low", "ss_hot"][5] == "+100%"


def test_absolute_tolerance_in_both_directions(tmp_path):
    # 0.04 ps either way is within the static phase error's 0.05 ps, 0.06 is not
    found = verdicts(tmp_path, ["static_phase_error,tt,6.0,ps,x", "static_phase_error,ss_hot,6.7,ps,x",
                                "static_phase_error,ff_cold,5.0,ps,x"],
                     ["static_phase_error,tt,6.04,ps,x", "static_phase_error,ss_hot,6.66,ps,x",
                      "static_phase_error,ff_cold,4.94,ps,x"])
    assert found["static_phase_error", "tt"][7] == "within"
    assert found["static_phase_error", "ss_hot"][7] == "within"
    assert found["static_phase_error", "ss_hot"][5].startswith("-0.04")
    assert found["static_phase_error", "ff_cold"][7] == "OUTSIDE"


def test_equal_rows_and_a_swapped_sign(tmp_path):
    found = verdicts(tmp_path, ["lock_corners,tt,10,cycles,x", "reference_spur,tt,-71.7,dBc,x"],
                     ["lock_corners,tt,11,cycles,x", "reference_spur,tt,71.7,dBc,x"])
    assert found["lock_corners", "tt"][7] == "OUTSIDE"
    assert found["reference_spur", "tt"][7] == "OUTSIDE"
    same = verdicts(tmp_path, ["lock_corners,tt,10,cycles,x"], ["lock_corners,tt,10,cycles,x"])
    assert same["lock_corners", "tt"][7] == "within"


def test_rows_measured_in_neither_or_only_after(tmp_path):
    found = verdicts(tmp_path, ["jitter,tt,,ps,x"], ["jitter,tt,,ps,x", "gain_peaking,tt,1.2,dB,x"])
    assert found["jitter", "tt"][7] == "not measured in either"
    assert found["gain_peaking", "tt"][7] == "new in the run after"


@pytest.mark.parametrize("before, after", [
    (["power,tt,1.425,mW,x"], ["band_low,tt,1.4,GHz,x"]),           # the row is gone after
    (["power,tt,1.425,mW,x"], ["power,tt,,mW,x"]),                  # measured before only
    (["power,tt,1.425,mW,x"], ["power,tt,one,mW,x"]),               # garbled figure
    (["power,tt,1.425,mW,x"], ["power,tt,nan,mW,x"]),               # not finite
    (["power,tt,1.425,mW,x"], ["power,tt,1.425"]),                  # short line
    (["unlisted_row,tt,1,x,x"], ["unlisted_row,tt,1,x,x"]),         # no tolerance for the row
])
def test_missing_or_garbled_figures_fail(tmp_path, before, after):
    module = figures()
    with pytest.raises(module.FigureError):
        module.compare(module.read_values(write(tmp_path, "before.csv", before)),
                       module.read_values(write(tmp_path, "after.csv", after)))


def test_missing_file_and_empty_file_fail(tmp_path):
    module = figures()
    with pytest.raises(module.FigureError):
        module.read_values(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(module.FigureError):
        module.read_values(tmp_path / "empty.csv")
    assert module.main([str(tmp_path / "absent.csv"), str(tmp_path / "empty.csv"), "--before-run", "a",
                        "--after-run", "b", "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_each_figure_names_where_it_comes_from(tmp_path):
    found = verdicts(tmp_path, ["peaking,tt,0.7,dB,x", "band_low,tt,1.4,GHz,x", "logic_bench,tt,0,,x"],
                     ["peaking,tt,0.7,dB,x", "band_low,tt,1.4,GHz,x", "logic_bench,tt,0,,x",
                      "gain_peaking,tt,1.0,dB,x"])
    assert found["peaking", "tt"][8] == "model"
    assert found["gain_peaking", "tt"][8] == "model"
    assert found["band_low", "tt"][8] == "schematic"
    assert found["logic_bench", "tt"][8] == "logic"
