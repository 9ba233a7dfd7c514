"""CI's CPU time, read from bash's times builtin by .ci/cpu-seconds.awk."""

import subprocess
import sys
from pathlib import Path

import pytest

AWK = Path(__file__).resolve().parent.parent / ".ci" / "cpu-seconds.awk"


def read(text):
    return subprocess.run(["awk", "-f", str(AWK)], input=text, capture_output=True, text=True)


def test_known_fields():
    done = read("0m0.500s 0m0.250s\n2m3.000s 1m0.250s\n")
    assert done.returncode == 0
    assert float(done.stdout) == pytest.approx(0.5 + 0.25 + 123 + 60.25, abs=0.05)


def test_minutes_are_not_seconds():
    assert float(read("0m0s 0m0s\n10m0.000s 0m0.000s\n").stdout) == pytest.approx(600, abs=0.05)


def test_a_waited_child():
    busy = ("import time\nbegan = time.process_time()\n"
            "while time.process_time() - began < 1.0:\n    pass\n")
    script = f"{sys.executable} -c '{busy}'; times"
    usage = subprocess.run(["bash", "-c", script], capture_output=True, text=True, check=True).stdout
    seconds = float(read(usage).stdout)
    assert 1.0 <= seconds < 1.6


@pytest.mark.parametrize("text", ["", "0m0.5s 0m0.2s\n", "0m0.5s 0m0.2s\n1:02 0m0.1s\n", "garbled\n",
                                  "0m0.5s 0m0.2s\n0m1.0s 0m0.1s 0m0.1s\n"])
def test_garbled_or_short_fails(text):
    done = read(text)
    assert done.returncode != 0
    assert done.stdout == ""
