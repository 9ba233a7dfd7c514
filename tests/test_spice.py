"""ngspice runs: a finished run, a failed one, and the CPU-time stop."""

import subprocess
import sys
from pathlib import Path

import pytest

from hakea import spice

RC = """* rc step
v1 a 0 pulse(0 1 10p 1p 1p 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p {stop}
meas tran settled find v(b) at={stop}
print settled
echo rc_done
.endc
.end
"""


@pytest.fixture(autouse=True)
def tools(ngspice_tools):
    """Every test here runs ngspice."""


def test_short_run_returns_its_log(tmp_path):
    log = spice.run(RC.format(stop="5n"), tmp_path, "short", minutes=1)
    assert "rc_done" in log
    assert spice.values(log)["settled"] == pytest.approx(1 - 2.718281828 ** -4.99, rel=2e-3)


def test_run_over_its_cpu_time_fails(tmp_path):
    # about 1e8 time points, far beyond one second of CPU
    with pytest.raises(spice.SimulationError, match="CPU time"):
        spice.run(RC.format(stop="100u").replace("tran 1p", "tran 0.001p"), tmp_path, "long", minutes=1 / 60)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "broken", minutes=1)


BUSY = "import time\nbegan = time.process_time()\nwhile time.process_time() - began < {seconds}:\n    pass\n"


def test_cpu_counts_a_waited_child():
    _, children = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", BUSY.format(seconds=1.0)], check=True)
    _, after = spice.cpu_seconds()
    assert 1.0 <= after - children < 1.6


def test_account_prints_both_figures_at_exit():
    script = ("import subprocess, sys\nfrom hakea import spice\nspice.account()\n"
              f"subprocess.run([sys.executable, '-c', {BUSY.format(seconds=0.5)!r}])\n"
              + BUSY.format(seconds=0.5) + "sys.exit(3)\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)
    assert done.returncode == 3
    assert done.stdout == ""
    found = spice.values(done.stderr)
    assert 0.5 <= found["sim_cpu_s"] < 0.9
    assert 1.0 <= found["cpu_s"] < 1.8
    assert found["cpu_s"] > found["sim_cpu_s"] + 0.4
