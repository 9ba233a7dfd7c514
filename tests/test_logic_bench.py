"""The logic bench: its parsing and counting, every case on the Python top, and a short run under cocotb."""

import importlib.util
import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import logic_cases  # noqa: E402
from hakea import fit as fitting  # noqa: E402
from hakea.coldstart import cold_start  # noqa: E402
from hakea.logic import top, trim  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SHORT = ["trim_bypass_tt_n18", "word_clamp_bottom_tt_n24"]


def outcome(name, failures=(), mismatches=0, timed=True, lock_cycles=100):
    shown = [f"rise {rise}: p 3, expected 4" for rise in range(min(mismatches, logic_cases.SHOWN))]
    return logic_cases.Outcome(name, list(failures), mismatches, "summary", 500, timed, lock_cycles, shown)


def log(*outcomes):
    return "".join(item.to_json() + "\n" for item in outcomes)


def figures(lines):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in lines if " = " in line}


# parsing and counting

def test_failed_checks_and_mismatches_are_counted():
    found = bench.read_outcomes(log(outcome("a"), outcome("b", ["lock late", "no relock"], 3)), ["a", "b"])
    assert [item.failed for item in found] == [0, 5]
    lines = bench.report(found)
    assert figures(lines) == {"failures": "5"}
    assert lines[0].startswith("a: pass") and lines[1].startswith("b: FAIL, 5 failed checks (3 scoreboard)")
    assert "rise 0: p 3, expected 4" in lines[1]


def test_a_case_line_never_reads_as_a_figure():
    line = bench.case_line(outcome("a", ["word = 1023 at the end"]))
    assert "=" not in line and "word : 1023" in line


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_start_is_picked_in_either_order(order):
    starts = [outcome("fast", lock_cycles=900), outcome("slow", lock_cycles=2600), outcome("other", timed=False,
                                                                                              lock_cycles=None)]
    assert bench.slowest(starts[::order]).name == "slow"
    never = starts + [outcome("never", ["no lock"], lock_cycles=None)]
    assert bench.slowest(never[::order]).name == "never"
    assert "slowest start: never, no lock" in bench.report(never[::order])


@pytest.mark.parametrize("text, problem", [
    (log(outcome("a")) + "{not json\n", "garbled"),
    (log(outcome("a")), "missing"),
    (log(outcome("b"), outcome("a")), "missing|asked"),
    (log(outcome("a"), outcome("a"), outcome("b")), "asked"),
    (log(outcome("a")) + json.dumps({"name": "b"}) + "\n", "garbled"),
    (log(outcome("a"), replace(outcome("b"), mismatches=-1)), "wrong kind"),
    (log(outcome("a"), replace(outcome("b"), cycles="500")), "wrong kind"),
    ("", "missing"),
])
def test_a_garbled_or_missing_result_fails(text, problem):
    with pytest.raises(bench.BenchError, match=problem):
        bench.read_outcomes(text, ["a", "b"])


@pytest.mark.parametrize("text, expected", [
    ("cycle 3: p xxxxxxx\nreset_unknowns = 7\n", 7),
    ("reset_unknowns = 0\n", 0),
])
def test_the_reset_count_is_read(text, expected):
    assert bench.reset_unknowns(text) == expected


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n",
                                  "reset_unknowns = -1\n"])
def test_a_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(bench.BenchError):
        bench.reset_unknowns(text)


# cases on the Python top

@pytest.mark.parametrize("name", [case.name for case in logic_cases.cases()])
def test_each_case_runs_on_the_python_top(name):
    found = logic_cases.run_python(logic_cases.named(name))
    print(bench.case_line(found))
    assert found.name == name and found.cycles > 0 and found.mismatches == 0
    assert not any("unknown" in failure or "still running" in failure for failure in found.failures)


# how a third ramp of the trim ended: fitted or dropped, at the far end or out of time
THIRD_RAMP_ENDS = {"cold_tt_n24_rm136_ph11": {("dropped", False)}, "trim_third_late_n15": {("fitted", True)},
                   "trim_gi300_n18": {("fitted", False)}}


@pytest.mark.parametrize("name", sorted(THIRD_RAMP_ENDS))
def test_the_cases_reach_the_third_ramps_paths(name, monkeypatch):
    ends = set()

    class Watched(trim.GainTrim):
        def clock(self, *arguments, **named):
            third, state, counter = self.third, self.state, self.counter
            outputs = super().clock(*arguments, **named)
            if third and state == trim.MOVE and self.state == trim.WAIT:
                ends.add(("fitted" if self.third else "dropped", counter == trim.SETTLE_CYCLES + trim.RAMP_CYCLES))
            return outputs

    monkeypatch.setattr(top, "GainTrim", Watched)
    found = logic_cases.run_python(logic_cases.named(name))
    assert found.failed == 0, found.failures
    assert THIRD_RAMP_ENDS[name] <= ends


def test_case_names_are_unique_and_cover_every_corner():
    names = [case.name for case in logic_cases.cases()]
    assert len(names) == len(set(names))
    starts = [name for name in names if name.startswith("cold_")]
    assert len(starts) == len(logic_cases.CORNERS) * len(logic_cases.RATIOS) * 4
    assert min(logic_cases.RESIDUES) < 0 < max(logic_cases.RESIDUES)


@pytest.mark.parametrize("residue, phase", [(-0.136, 3), (0.136, 11)])
def test_a_cold_start_follows_the_model_cold_start_cycle_for_cycle(residue, phase):
    name = f"cold_tt_n24_r{logic_cases.residue_name(residue)}_ph{phase}"
    found = logic_cases.run_python(logic_cases.named(name))
    start = cold_start(fitting.load(logic_cases.fit_path("tt")), 24, residue, phase)
    assert found.lock_cycles == start.cycles


def test_a_failed_check_is_counted_and_not_raised():
    def scenario(run):
        run.check(False, "first")
        run.check(True, "never shown")
        run.tally("jump", "second")
        run.tally("jump", "second again")
        yield
        run.between_edges({**run.outputs, "p": run.outputs["p"] ^ 1})
        yield

    case = logic_cases.Case("checks", scenario, logic_cases.loaded("tt"), 24)
    found = logic_cases.run_python(case)
    assert found.failed == 3
    assert found.failures[0] == "first" and "1 more" in found.failures[1] and "before the edge" in found.failures[2]


def test_unknown_dac_codes_end_the_case_as_a_failed_check():
    run = logic_cases.Run(logic_cases.named(SHORT[0]))
    outputs = {name: 0 for name in ("reg_read_data", "band", "i_u", "i_b", "p", "m", "s", "locked", "cal_fail",
                                    "state")}
    assert run.advance(outputs) is not None
    assert run.advance({**outputs, "p": None, "locked": None}) is None
    assert run.outcome().failed == 1 and "unknown p, locked" in run.outcome().failures[0]


def test_the_shaped_plant_has_the_gains_it_was_asked_for():
    ratio, g_integral = 18, 0.3
    fit = logic_cases.shaped_fit("tt", ratio, g_integral, updown=0.15, unequal=0.15)
    band = logic_cases.model.band_search(fitting.mid_code_hz(fit), ratio * logic_cases.F_REF)
    ring = logic_cases.Ring(fit, ratio, 3)
    unit = ratio * logic_cases.F_REF ** 2 * fit.delta_s
    steps = [ring.frequency(band, word + 1, 0) - ring.frequency(band, word, 0) for word in (500, 501)]
    assert max(steps) / min(steps) == pytest.approx(1.075 / 0.925, rel=1e-6)
    assert (steps[0] + steps[1]) / 2 / unit == pytest.approx(g_integral, rel=1e-3)
    faster = ring.frequency(band, 512, 64 | 1) - ring.frequency(band, 512, 0)
    slower = ring.frequency(band, 512, 0) - ring.frequency(band, 512, 1)
    assert faster / slower == pytest.approx(1.15) and (faster + slower) / 2 / unit == pytest.approx(0.0075)


# a short run under cocotb

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    command = [sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(folder), "--jobs", "2"]
    for name in SHORT:
        command += ["--case", name]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return folder, done


def test_two_cases_under_cocotb_match_the_python_top(short_run):
    folder, done = short_run
    assert done.returncode == 0, done.stderr[-3000:]
    lines = done.stdout.splitlines()
    assert figures(lines) == {"failures": "0", "reset_unknowns": "0"}
    python = [logic_cases.run_python(logic_cases.named(name)) for name in SHORT]
    assert lines[:2] == [bench.case_line(found) for found in python]
    assert all(line.split(":")[0] in SHORT for line in lines[:2])


def test_the_scoreboard_and_the_clamp_check_catch_a_wrapping_dac_word(short_run, tmp_path):
    sources = []
    for source in bench.SOURCES:
        text = source.read_text()
        if source.name == "sigma_delta.sv":
            assert "? 10'd1022 :" in text
            text = text.replace("? 10'd1022 :", "? 10'd1023 :")
        sources.append(tmp_path / source.name)
        sources[-1].write_text(text)
    found, = bench.run_cases(tmp_path / "run", ["word_clamp_top_tt_n24"], 1, sources)
    assert found.mismatches > 0 and found.failed > found.mismatches
    assert any("but DAC word 0" in failure or "jumped" in failure for failure in found.failures)


def test_a_crash_in_the_simulator_fails_the_run(short_run):
    folder, _ = short_run
    with pytest.raises(bench.BenchError, match="did not finish"), bench.quiet_runner():
        bench.run_chunk(folder / "sim", folder / "crash", ["no_such_case"])


def test_a_source_that_does_not_build_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\n")
    with pytest.raises(bench.BenchError, match="build failed"):
        bench.run_cases(tmp_path, SHORT, 1, bench.SOURCES + [broken])
    with pytest.raises(bench.BenchError, match="no such source"):
        bench.run_cases(tmp_path, SHORT, 1, bench.SOURCES + [tmp_path / "absent.sv"])
    with pytest.raises(bench.BenchError, match="did not build"):
        bench.run_reset(tmp_path, bench.SOURCES + [broken])


def test_a_missing_simulator_fails_the_bench_and_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = {**os.environ, "PATH": str(empty)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(tmp_path),
                           "--case", SHORT[0]], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "iverilog is not installed" in done.stderr
