"""Logic bench under Icarus, synthesis by Yosys, and the bench's own failure detection."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv", "rtl/loop_core.sv"]
BENCH = "tests/logic/tb_loop_core.sv"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


class BenchError(RuntimeError):
    """A bench run that did not end with a readable result."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def summary(log):
    """(passed, failed, reset_unknowns, latency) from a bench log, or BenchError."""
    closing = CLOSING.findall(log)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", log, re.M)
    latency = re.findall(r"^latency = (\d+) REF rising edges", log, re.M)
    if len(closing) != 1 or len(unknowns) != 1 or len(latency) != 1:
        raise BenchError("the bench log has no single closing line, reset count and latency")
    passed, failed = (int(n) for n in closing[0])
    return passed, failed, int(unknowns[0]), int(latency[0])


def run_bench(folder, sources):
    """Compile and run the bench on the given RTL files; returns (exit code, log)."""
    folder = Path(folder)
    vvp = folder / "tb_loop_core.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / BENCH), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr[-2000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def mutated(folder, file, *edits):
    """The RTL copied into folder with one deliberate fault in file, given as (old, new) pairs."""
    folder = Path(folder)
    sources = []
    for name in CORE:
        text = (ROOT / name).read_text()
        if name == file:
            for old, new in edits:
                assert old in text, f"{old!r} is no longer in {name}"
                text = text.replace(old, new)
        path = folder / Path(name).name
        path.write_text(text)
        sources.append(path)
    return sources


# bench on the real RTL

def test_bench_passes(tmp_path):
    code, log = run_bench(tmp_path, [ROOT / name for name in CORE])
    passed, failed, unknowns, latency = summary(log)
    assert failed == 0, log[-3000:]
    assert unknowns == 0
    assert latency == 1
    assert passed > 1000
    assert code == 0


def test_decode_of_every_tdc_word(tmp_path):
    vvp = tmp_path / "tb_tdc_decode.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / "tests/logic/tb_tdc_decode.sv"),
                            str(ROOT / "rtl/tdc_decode.sv")], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr[-2000:]
    done = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert re.findall(r"^words = (\d+)$", done.stdout, re.M) == ["131072"]
    assert re.findall(r"^wrong = (\d+)$", done.stdout, re.M) == ["0"], done.stdout[-2000:]


# the bench must catch these slips

FAULTS = {
    "p sign swapped": ("rtl/loop_filter.sv", ("{~error[4] && p_magnitude", "{error[4] && p_magnitude")),
    "integral sign swapped": ("rtl/loop_filter.sv", ("+ step;", "- step;")),
    "p truncated": ("rtl/loop_filter.sv", ("(product + 14'd8) >> 4", "product >> 4")),
    "no 1022 clamp": ("rtl/sigma_delta.sv", ("? 10'd1022 :", "? 10'd1023 :")),
    "gear overflow accumulated": ("rtl/loop_filter.sv", ("? integral_preset : integral_next;",
                                                         "? integral_preset : {level_sum[25:8], integral_next[7:0]};")),
    "extra pipeline stage": (
        "rtl/loop_core.sv",
        (".select (select)\n  );", ".select (select_raw)\n  );"),
        ("  localparam int CODES = 17;\n",
         "  localparam int CODES = 17;\n  logic [CODES-1:0] select_raw;\n  always_ff @(posedge clock) select <= select_raw;\n"),
    ),
    "q15 trusted": ("rtl/tdc_decode.sv", ("q[0] & ~q[15]", "q[0]")),
    "p not reset": ("rtl/loop_core.sv", ("      next_p           = '0;\n      integral_next    = integral_preset;",
                                         "      next_p           = p;\n      integral_next    = integral_preset;")),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches(tmp_path, fault):
    file, *edits = FAULTS[fault]
    code, log = run_bench(tmp_path, mutated(tmp_path, file, *edits))
    passed, failed, unknowns, latency = summary(log)
    assert failed > 0 or unknowns > 0
    assert code != 0


# reading the bench log

def test_summary_reads_a_log():
    log = "latency = 1 REF rising edges from the retimed q to both DAC codes\nreset_unknowns = 2\n17 passed, 3 failed\n"
    assert summary(log) == (17, 3, 2, 1)


@pytest.mark.parametrize("log", [
    "",
    "latency = 1 REF rising edges\nreset_unknowns = 0\n",
    "latency = 1 REF rising edges\nreset_unknowns = 0\n17 passed, x failed\n",
    "latency = 1 REF rising edges\n17 passed, 0 failed\n",
    "reset_unknowns = 0\n17 passed, 0 failed\n",
    "latency = 1 REF rising edges\nreset_unknowns = 0\n17 passed, 0 failed\n17 passed, 0 failed\n",
])
def test_summary_refuses_a_broken_log(log):
    with pytest.raises(BenchError):
        summary(log)


# synthesis and the co-simulation build

def test_synthesis_has_no_latch(tmp_path):
    script = (
        "read_slang --top loop_core rtl/*.sv; synth -top loop_core; "
        "select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch t:$_SR_* t:$sr; stat"
    )
    done = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    cells = re.findall(r"^\s+(\d+) cells$", done.stdout, re.M)
    assert cells and int(cells[-1]) > 100


def test_cosim_wrapper_builds_per_corner(tmp_path):
    vvp = tmp_path / "loop.vvp"
    done = subprocess.run(
        [tool("iverilog"), "-g2012", "-DKP=100", "-DKI=300", "-DINTEGRAL_PRESET=33554432", "-DGEAR=1",
         "-s", "loop_cosim", "-o", str(vvp), str(ROOT / "rtl/loop_cosim.sv"), *(str(ROOT / n) for n in CORE)],
        capture_output=True, text=True, timeout=120,
    )
    assert done.returncode == 0, done.stderr
    text = vvp.read_text()
    assert '"loop_cosim"' in text and "timescale" not in done.stderr.lower().replace("inherited", "")


# behavioural closed loop

def behavioural():
    import importlib.util

    spec = importlib.util.spec_from_file_location("loop_behavioural", ROOT / "benches" / "loop_behavioural.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_decode_follows_the_logic():
    loop = behavioural()
    assert loop.decode(13, True, False, False) == -5
    assert loop.decode(3, True, False, True) == 5
    assert loop.decode(16, True, True, True) == -8
    assert loop.decode(9, True, True, False) == 8
    assert loop.decode(0, False, False, False) == 8
    assert loop.decode(7, False, False, True) == -8


def synthetic_trace(path, loop, ones_per_cycle, cycles, step, stop=None):
    """A wrdata file whose TDC output holds ones_per_cycle[k] from REF fall k to fall k+1."""
    edges = loop.rising_edges(cycles, step)
    stop = stop or edges[-1] + loop.PERIOD / 2
    time_axis = np.arange(0, stop, 5e-12)
    falls = edges + loop.PERIOD / 2
    index = np.clip(np.searchsorted(falls, time_axis, side="right") - 1, 0, len(ones_per_cycle) - 1)
    ones = np.where(time_axis < falls[0], 8, np.asarray(ones_per_cycle)[index])
    vdd = 0.7
    traces = [
        np.zeros_like(time_axis),
        ones.astype(float),
        np.full_like(time_axis, vdd),
        np.zeros_like(time_axis),
        np.zeros_like(time_axis),
        np.full_like(time_axis, 512.0),
        np.zeros_like(time_axis),
        np.zeros_like(time_axis),
    ]
    columns = []
    for trace in traces:
        columns += [time_axis, trace]
    np.savetxt(path, np.column_stack(columns))
    return vdd


def test_analyse_reads_each_cycle(tmp_path):
    loop = behavioural()
    pattern = [8, 8, 8, 8, 13, 12, 10, 9]
    vdd = synthetic_trace(tmp_path / "loop.txt", loop, pattern, 8, 30e-12)
    rows = loop.analyse(tmp_path / "loop.txt", 8, vdd, 30e-12)
    assert [row["ones"] for row in rows] == pattern
    assert [row["error"] for row in rows] == [0, 0, 0, 0, -5, -4, -2, -1]


def test_analyse_refuses_a_short_or_garbled_file(tmp_path):
    loop = behavioural()
    vdd = synthetic_trace(tmp_path / "short.txt", loop, [8] * 8, 8, 30e-12, stop=10e-9)
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(tmp_path / "short.txt", 8, vdd, 30e-12)
    (tmp_path / "empty.txt").write_text("")
    with pytest.warns(UserWarning), pytest.raises(loop.spice.SimulationError):
        loop.analyse(tmp_path / "empty.txt", 8, vdd, 30e-12)
    (tmp_path / "garbled.txt").write_text("0 1 2\n3 4 x\n")
    with pytest.raises((loop.spice.SimulationError, ValueError)):
        loop.analyse(tmp_path / "garbled.txt", 8, vdd, 30e-12)


def test_behavioural_loop_settles(tmp_path):
    tool("ngspice")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "loop_behavioural.py"), "--folder", str(tmp_path)],
        capture_output=True, text=True, timeout=900, cwd=ROOT, env=env,
    )
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    settle = re.findall(r"^settle_cycles = (\d+)$", done.stdout, re.M)
    assert len(settle) == 1 and 5 <= int(settle[0]) <= 32
    rows = [line.split() for line in done.stdout.splitlines() if re.match(r"#\s+\d+\s", line)]
    after_step = rows[5]
    assert int(after_step[3]) < 0 and float(after_step[5]) > 0
