"""ngspice runs for the command benches.

Under signoff the corner arrives as $SIGNOFF_HEADER and the cells as $SIGNOFF_NETLIST. For runs by
hand, `standalone()` writes both from the corner table below and the files in spice/.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Same corners as the locked limits; used only when signoff is not driving the run.
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, res_scale=1.0, cap_scale=1.0),
    "ss_hot": dict(process="SS", vdd=0.665, temp=125, res_scale=1.2, cap_scale=1.1),
    "ff_cold": dict(process="FF", vdd=0.735, temp=-40, res_scale=0.8, cap_scale=0.9),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or left a needed measure empty."""


def standalone(folder, corner="tt", cells=None, **overrides):
    """Write header.spice and cells.spice for a run outside signoff and point the environment at them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = dict(CORNERS[corner]) | overrides
    lines = [
        f"* {corner} {overrides or ''}",
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{setting['process']}.pm",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".param res_scale={setting['res_scale']}",
        f".param cap_scale={setting['cap_scale']}",
        ".param wire_cap=1.5e-16",
        ".param vt_sigma=0.015",
        ".param mismatch_seeds=32",
    ]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    names = cells or sorted(path.stem for path in (ROOT / "spice").glob("*.sp"))
    text = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)
    (folder / "cells.spice").write_text(text)
    init = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi",
    ]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ.update(
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=corner,
        SIGNOFF_VDD=str(setting["vdd"]),
        SIGNOFF_TEMP=str(setting["temp"]),
        SIGNOFF_RES_SCALE=str(setting["res_scale"]),
        SIGNOFF_CAP_SCALE=str(setting["cap_scale"]),
        SIGNOFF_WIRE_CAP="1.5e-16",
        SIGNOFF_VT_SIGMA="0.015",
        SIGNOFF_MISMATCH_SEEDS="32",
        SPICE_USERINIT_DIR=str(folder),
    )
    return folder


def environment():
    """The bench's corner as signoff hands it over: header, netlist, folder and parameters."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run under signoff or call hakea.spice.standalone first")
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


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its log. Any error, abort or missing end raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=minutes * 60,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes")
    log.write_text(done.stdout)
    problems = errors(done.stdout)
    if done.returncode != 0:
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
