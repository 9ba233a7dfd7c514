"""ngspice runs: a finished run, a failed one, and the CPU-time stop."""

import shutil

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
def tools():
    for name in ("ngspice", "prlimit"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so this check cannot run")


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
