"""ngspice runs for the command benches, on the corner that signoff hands over."""

import atexit
import contextlib
import fcntl
import math
import os
import re
import resource
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or left a needed measure empty."""


def environment():
    """The bench's corner as signoff hands it over: header, netlist, folder and parameters."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff (signoff sim CONFIG BENCH --corner C)")
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def parameter(name, default=None):
    """A corner parameter, as SIGNOFF_<NAME>, read as a number."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(text)


_BACKGROUND = False


def background():
    """Lower this bench's priority to the least. In CI the loop bench's transistor runs set the
    wall time, so every other bench runs on the cores that they leave idle."""
    global _BACKGROUND
    os.nice(19)
    _BACKGROUND = True


# Shared run slots
# CI starts every bench at once, so some thirty niced ngspice runs would share the cores that the
# loop's transistor runs leave, and each would lose its caches at every switch: the same runs read
# up to a third more CPU time on a loaded machine. With SLOTS set to "folder:count", a background
# bench's run first takes one of `count` lock files in the folder and holds it while ngspice runs.
# The lock goes with the process, so a bench that dies frees its slot.
# The loop bench's runs never wait, but each marks itself in the same folder while it runs, and a
# background run takes only a slot below count less the marked runs. Eight runs on eight cores
# read about a fifth less CPU time than ten (a TDC probe deck, 2026-12-23), so the cores are
# shared out, not oversubscribed.
SLOTS = "HAKEA_SPICE_SLOTS"
SLOT_POLL = 0.5


def slot_setting(text):
    """(folder, count) from a "folder:count" setting; anything else raises."""
    folder, _, count = (text or "").rpartition(":")
    if not folder or not count.isdigit() or int(count) < 1:
        raise SimulationError(f"{SLOTS} must be folder:count with a count of at least 1, got {text!r}")
    if not Path(folder).is_dir():
        raise SimulationError(f"{SLOTS} names {folder}, which is not a folder")
    return Path(folder), int(count)


def foreground_runs(folder):
    """How many foreground runs hold their marks in the slot folder now."""
    held = 0
    for path in Path(folder).glob("foreground-*"):
        try:
            handle = open(path)
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            held += 1
        finally:
            handle.close()
    return held


@contextlib.contextmanager
def foreground(setting=None):
    """Mark one foreground run in the slot folder while it runs; nothing where no slots are set."""
    setting = os.environ.get(SLOTS) if setting is None else setting
    if not setting:
        yield None
        return
    folder, _ = slot_setting(setting)
    with tempfile.NamedTemporaryFile("a", dir=folder, prefix="foreground-") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield Path(handle.name)


@contextlib.contextmanager
def slot(setting=None):
    """Hold one of the shared run slots, waiting for one to free; no slot where none is set.
    Only the slots below count less the foreground runs now marked can be taken."""
    setting = os.environ.get(SLOTS) if setting is None else setting
    if not setting:
        yield None
        return
    folder, count = slot_setting(setting)
    while True:
        for number in range(count - foreground_runs(folder)):
            handle = open(folder / f"slot{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def cpu_seconds():
    """(own, children) CPU seconds of this process so far, user and system. Children are the
    simulators that it ran and waited for: ngspice, Icarus and the compilers."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def print_cpu(stream=None):
    own, children = cpu_seconds()
    stream = stream or sys.stderr
    print(f"sim_cpu_s = {children:.1f}", file=stream)
    print(f"cpu_s = {own + children:.1f}", file=stream)
    stream.flush()


def account():
    """Print the bench's CPU time to stderr when it ends, failed or not: `sim_cpu_s` for the
    simulators it ran and `cpu_s` for those and its own Python together. On stderr they are never
    taken for a figure of a failed bench."""
    atexit.register(print_cpu)


# A hung run is stopped by the CPU time it has used, which does not grow while the run waits
# for a core, so a loaded machine cannot trip it. The wall clock stops only a run that is not
# given the CPU at all.
WALL_FACTOR = 6


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its log. Any error, abort or missing end raises, and
    so does a run that uses more than `minutes` of CPU time."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    log = folder / f"{name}.log"
    cpu = max(1, round(minutes * 60))
    with slot() if _BACKGROUND else foreground():
        try:
            done = subprocess.run(
                ["prlimit", f"--cpu={cpu}:{cpu + 60}", "ngspice", "-b", path.name],
                cwd=folder,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                timeout=WALL_FACTOR * minutes * 60,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path} had not finished after {WALL_FACTOR * minutes} minutes of wall time")
    log.write_text(done.stdout)
    problems = errors(done.stdout)
    if done.returncode == -signal.SIGXCPU:
        problems.append(f"stopped after {minutes} minutes of CPU time")
    elif done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if problems:
        raise SimulationError(f"{path}: {'; '.join(problems[:3])} (see {log})")
    return done.stdout


ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
    r"Too (few|many) parameters for subcircuit|is not a valid .* line"
)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed", re.I)


def errors(text):
    """Lines that void a run. A failed measure is not one of them: values() leaves it out."""
    found = []
    for line in text.splitlines():
        if FAILED.match(line) or re.match(r"\s*Error: measure\s", line):
            continue
        if ERROR.search(line):
            found.append(line.strip()[:200])
    return found


def values(text):
    """{name: last value} of the 'name = number' lines that meas and print write. Failed measures are absent."""
    found, failed = {}, set()
    for line in text.splitlines():
        if match := FAILED.match(line):
            failed.add(match[1].lower())
            continue
        if match := re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", line):
            found[match[1].lower()] = float(match[2])
    return {name: value for name, value in found.items() if name not in failed}


def need(found, *names):
    """The named values, each a finite number, or SimulationError naming the ones missing."""
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return [found[name] for name in names]


def wrdata(path):
    """Columns of an ngspice wrdata file: a list of (time, value) arrays, one a vector."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    return [(data[:, 2 * k], data[:, 2 * k + 1]) for k in range(data.shape[1] // 2)]
