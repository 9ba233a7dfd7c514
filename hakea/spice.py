"""ngspice runs for the command benches, on the corner that signoff hands over."""

import atexit
import math
import os
import re
import resource
import signal
import subprocess
import sys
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


def background():
    """Lower this bench's priority to the least. In CI the loop bench's transistor runs set the
    wall time, so every other bench runs on the cores that they leave idle."""
    os.nice(19)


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
