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


def test_slot_setting_reads_folder_and_count(tmp_path):
    assert spice.slot_setting(f"{tmp_path}:6") == (tmp_path, 6)


@pytest.mark.parametrize("text", ["", "6", ":6", "{}:0", "{}:-1", "{}:six", "{}", "{}/missing:2"])
def test_garbled_slot_setting_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.slot_setting(text.format(tmp_path))


def test_no_setting_takes_no_slot():
    with spice.slot("") as number:
        assert number is None


def test_one_slot_is_held_by_one_run_at_a_time(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    setting = f"{tmp_path}:1"
    order = []

    def second():
        with spice.slot(setting):
            order.append("second")

    with spice.slot(setting) as first:
        assert first == 0
        waiter = threading.Thread(target=second)
        waiter.start()
        waiter.join(0.3)
        assert waiter.is_alive(), "the second run took the only slot while the first held it"
        order.append("first")
    waiter.join(5)
    assert not waiter.is_alive()
    assert order == ["first", "second"]


def test_two_slots_are_held_at_once(tmp_path):
    setting = f"{tmp_path}:2"
    with spice.slot(setting) as first, spice.slot(setting) as second:
        assert {first, second} == {0, 1}


def test_a_slot_frees_when_its_run_fails(tmp_path):
    setting = f"{tmp_path}:1"
    with pytest.raises(RuntimeError):
        with spice.slot(setting):
            raise RuntimeError("ngspice failed")
    with spice.slot(setting) as number:
        assert number == 0


def test_foreground_runs_take_slots_from_the_background(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    setting = f"{tmp_path}:2"
    taken = []

    def background():
        with spice.slot(setting) as number:
            taken.append(number)

    with spice.foreground(setting) as mark:
        assert mark.exists() and spice.foreground_runs(tmp_path) == 1
        with spice.slot(setting) as first:
            # one of two slots is left beside the foreground run, and it is held
            assert first == 0
            waiter = threading.Thread(target=background)
            waiter.start()
            waiter.join(0.3)
            assert waiter.is_alive(), "a background run took a slot that the foreground run leaves it"
        waiter.join(5)
        assert taken == [0]
    assert not mark.exists() and spice.foreground_runs(tmp_path) == 0
    with spice.slot(setting) as first, spice.slot(setting) as second:
        assert {first, second} == {0, 1}


def test_a_dead_runs_mark_is_not_counted(tmp_path):
    # a mark that no process locks, as a killed run leaves it
    (tmp_path / "foreground-left").write_text("")
    assert spice.foreground_runs(tmp_path) == 0
    with spice.slot(f"{tmp_path}:1") as number:
        assert number == 0


def test_no_setting_marks_nothing():
    with spice.foreground("") as mark:
        assert mark is None


def test_more_foreground_runs_than_slots_hold_every_background_run(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    setting = f"{tmp_path}:1"
    with spice.foreground(setting), spice.foreground(setting):
        assert spice.foreground_runs(tmp_path) == 2
        waiter = threading.Thread(target=lambda: spice.slot(setting).__enter__())
        waiter.daemon = True
        waiter.start()
        waiter.join(0.2)
        assert waiter.is_alive()
