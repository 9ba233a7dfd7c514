"""The flow bench's reading of its timing, power and route reports."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench_script", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REPORT = (CASES / "flow_report.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def swapped(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def without_section(text, name):
    kept, skipping = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("== "):
            skipping = line.strip() == f"== {name}"
        if not skipping:
            kept.append(line)
    return "".join(kept)


# slack

def test_slack_known_answer():
    setup, hold = bench.slacks_ns(REPORT)
    assert setup == pytest.approx(-0.4125, abs=1e-6)
    assert hold == pytest.approx(0.0125, abs=1e-6)


def test_worst_slack_in_both_orders():
    setup_swapped = swapped(REPORT, "worst slack max -412.500", "worst slack max 125.000")
    hold_swapped = swapped(REPORT, "worst slack min 31.250", "worst slack min 12.500")
    for text in (setup_swapped, hold_swapped):
        setup, hold = bench.slacks_ns(text)
        assert setup == pytest.approx(-0.4125, abs=1e-6)
        assert hold == pytest.approx(0.0125, abs=1e-6)


def test_time_unit_is_read():
    setup, hold = bench.slacks_ns(REPORT.replace(" time 1ps", " time 1ns"))
    assert setup == pytest.approx(-412.5)
    assert hold == pytest.approx(12.5)


@pytest.mark.parametrize("name", ["units", "setup slow", "hold slow", "setup fast", "hold fast"])
def test_missing_section_fails(name):
    with pytest.raises(bench.BenchError, match="no section"):
        bench.slacks_ns(without_section(REPORT, name))


@pytest.mark.parametrize("old, new", [
    ("worst slack max -412.500", "worst slack max -41x2.500"),
    ("worst slack min 12.500", "worst slack min 12.500\nworst slack min 40.000"),
    ("worst slack min 12.500", ""),
    ("worst slack max 125.000", "worst slack min 125.000"),
    (" time 1ps", " time 1 ps"),
    (" time 1ps", " time 1ks"),
    ("== hold fast", "== hold fast\n== hold fast"),
])
def test_garbled_slack_fails(old, new):
    with pytest.raises(bench.BenchError):
        bench.slacks_ns(REPORT.replace(old, new))


# power

def test_power_known_answer():
    assert bench.power_w(REPORT) == pytest.approx(1.0e-4, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power (mW)"),
    ("Total                  6.500000e-05", "Sum                    6.500000e-05"),
    ("1.000000e-04 100.0%", "2.000000e-04 100.0%"),
    ("Total                  6.500000e-05", "Total                  6.5e-0x"),
])
def test_garbled_power_fails(old, new):
    with pytest.raises(bench.BenchError):
        bench.power_w(REPORT.replace(old, new))


def test_missing_power_section_fails():
    with pytest.raises(bench.BenchError, match="no section"):
        bench.power_w(without_section(REPORT, "power typical"))


# route

def test_route_violations_known_answer():
    assert bench.route_violations(ROUTE_LOG) == 3


def test_route_violations_are_the_last_count_in_both_orders():
    rising = ROUTE_LOG.replace("violations = 7.", "violations = 2.").replace("violations = 3.", "violations = 9.")
    falling = ROUTE_LOG.replace("violations = 7.", "violations = 9.").replace("violations = 3.", "violations = 2.")
    assert bench.route_violations(rising) == 9
    assert bench.route_violations(falling) == 2


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("Number of violations", "Number of shorts"),
])
def test_unfinished_route_log_fails(old, new):
    with pytest.raises(bench.BenchError):
        bench.route_violations(ROUTE_LOG.replace(old, new))


# figures

def test_figure_lines():
    lines = bench.lines(bench.figures(REPORT, ROUTE_LOG))
    assert lines == ["setup_slack_ns = -0.4125", "hold_slack_ns = 0.0125", "route_violations = 3",
                     "power_uw = 100.00"]


def run_main(monkeypatch, capsys, tmp_path, script):
    fake = tmp_path / "fake_flow.sh"
    fake.write_text(script)
    monkeypatch.setattr(bench, "SCRIPT", fake)
    monkeypatch.setattr(bench.spice, "background", lambda: None)
    monkeypatch.setattr(bench.spice, "account", lambda: None)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(tmp_path / "run")])
    status = bench.main()
    return status, capsys.readouterr().out


def test_flow_error_fails_the_bench(monkeypatch, capsys, tmp_path):
    status, out = run_main(monkeypatch, capsys, tmp_path, "echo 'ORFS stopped' >&2\nexit 2\n")
    assert status != 0
    assert " = " not in out


def test_report_without_a_section_fails_the_bench(monkeypatch, capsys, tmp_path):
    report = tmp_path / "report.txt"
    report.write_text(without_section(REPORT, "hold slow"))
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    script = (f'mkdir -p "$1/logs/asap7/dpll_logic/base"\ncp {report} "$1/report.txt"\n'
              f'cp {route} "$1/logs/asap7/dpll_logic/base/5_2_route.log"\n')
    status, out = run_main(monkeypatch, capsys, tmp_path, script)
    assert status != 0
    assert " = " not in out


def test_whole_report_passes_the_bench(monkeypatch, capsys, tmp_path):
    report = tmp_path / "report.txt"
    report.write_text(REPORT)
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    script = (f'mkdir -p "$1/logs/asap7/dpll_logic/base"\ncp {report} "$1/report.txt"\n'
              f'cp {route} "$1/logs/asap7/dpll_logic/base/5_2_route.log"\n')
    status, out = run_main(monkeypatch, capsys, tmp_path, script)
    assert status == 0
    assert out.splitlines()[0] == "setup_slack_ns = -0.4125"
