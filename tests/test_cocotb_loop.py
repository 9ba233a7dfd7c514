"""loop_core closed around the plant in Icarus through cocotb, and the harness's own failure detection."""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import plant_harness  # noqa: E402


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("cocotb")


@pytest.fixture(scope="module")
def case():
    return plant_harness.loop_core_case()


def test_loop_core_locks_and_matches_the_reference(build, case):
    result = plant_harness.run(case, build)
    assert result.verdict == "pass", result.first_mismatches
    assert result.failed == 0 and result.mismatches == 0 and result.locked
    assert len(result.errors) == case.cycles == 400
    assert result.errors[0] == 4
    assert len({p for _, _, p in result.codes}) > 2
    print(f"{result.cycles} REF cycles at {result.rate:.0f} a second in the simulator")


def test_a_reversed_integral_dac_is_reported_as_no_lock(build, case):
    result = plant_harness.run(replace(case, name="loop_core_tt_reversed", fault="integral reversed"), build)
    assert result.verdict == "no lock"
    assert result.failed == 1 and not result.locked
    assert result.mismatches == 0


def test_a_wrong_rtl_is_reported_as_a_mismatch(case, tmp_path):
    sources = []
    for source in map(Path, case.sources):
        text = source.read_text()
        if source.name == "loop_filter.sv":
            assert "(product + 14'd8) >> 4" in text
            text = text.replace("(product + 14'd8) >> 4", "product >> 4")
        sources.append(tmp_path / source.name)
        sources[-1].write_text(text)
    result = plant_harness.run(replace(case, name="loop_core_tt_truncated", sources=tuple(map(str, sources))),
                               tmp_path / "build")
    assert result.verdict == "mismatch"
    assert result.failed == 1 and result.mismatches > 0
    assert any("p " in mismatch for mismatch in result.first_mismatches)


def test_a_missing_source_fails(case, tmp_path):
    missing = replace(case, sources=case.sources + (str(tmp_path / "absent.sv"),))
    with pytest.raises(plant_harness.HarnessError, match="absent.sv"):
        plant_harness.run(missing, tmp_path)


def test_a_source_that_does_not_build_fails(case, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\n")
    with pytest.raises(plant_harness.HarnessError, match="build failed"):
        plant_harness.run(replace(case, sources=case.sources + (str(broken),)), tmp_path)
