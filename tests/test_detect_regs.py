"""lock_detect and regs against their Python references under Icarus, directed cases and synthesis."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hakea.logic import lock_detect as detect_reference
from hakea.logic import regs as regs_reference
from hakea.logic.lock_detect import LockDetect
from hakea.logic.regs import Regs

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "lock_detect": ("tests/logic/tb_lock_detect_vectors.sv", "rtl/lock_detect.sv"),
    "regs": ("tests/logic/tb_regs_vectors.sv", "rtl/regs.sv"),
}
COLUMNS = {
    "lock_detect": ("rst_n", "enable", "error", "word"),
    "regs": ("rst_n", "address", "write", "write_data", "state", "locked", "cal_fail", "cal_cause",
             "attempts", "band", "word", "g_p", "g_i", "kp_code", "ki_code", "measured"),
}
OUTPUTS = {"lock_detect": detect_reference.OUTPUTS, "regs": regs_reference.OUTPUTS}
REFERENCES = {"lock_detect": LockDetect, "regs": Regs}
FLOPS = {"lock_detect": 12, "regs": 80}


class BenchError(RuntimeError):
    """A bench run that did not give one readable result line per vector."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    built = {}
    for module, (bench, source) in BENCHES.items():
        vvp = folder / f"{module}.vvp"
        done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / bench), str(ROOT / source)],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        built[module] = vvp
    return built


def vector_text(module, rows):
    lines = []
    for row in rows:
        values = [row[name] & 0x1F if name == "error" else row[name] for name in COLUMNS[module]]
        lines.append(" ".join(f"{value:x}" for value in values) + "\n")
    return "".join(lines)


def read_results(module, text):
    """One dict of outputs per line of the bench's result file, or BenchError."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(OUTPUTS[module]):
            raise BenchError(f"result line {number} has {len(fields)} fields")
        try:
            rows.append(dict(zip(OUTPUTS[module], (int(field, 16) for field in fields))))
        except ValueError:
            raise BenchError(f"result line {number} is not a set of hex numbers: {line!r}") from None
    return rows


def simulate(benches, folder, module, rows=None, text=None, vectors=None):
    """RTL outputs for each vector, or BenchError when the run gives no full set of results."""
    folder = Path(folder)
    results = folder / f"{module}_results.txt"
    if vectors is None:
        vectors = folder / f"{module}_vectors.txt"
        vectors.write_text(text if text is not None else vector_text(module, rows))
    done = subprocess.run([tool("vvp"), "-n", str(benches[module]), f"+vectors={vectors}", f"+results={results}"],
                          capture_output=True, text=True, timeout=60)
    cycles = re.findall(r"^cycles = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(cycles) != 1:
        raise BenchError(f"the {module} bench stopped: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    out = read_results(module, results.read_text())
    expected = len(rows) if rows is not None else int(cycles[0])
    if not int(cycles[0]) == len(out) == expected:
        raise BenchError(f"{len(out)} result lines for {expected} vectors")
    return out


def python(module, rows):
    reference = REFERENCES[module]()
    out = []
    for row in rows:
        inputs = {name: row[name] for name in COLUMNS[module] if name != "rst_n"}
        out.append(reference.clock(rst_n=row["rst_n"], **inputs))
    return out


def compared(benches, folder, module, rows):
    """RTL outputs after checking every one of them, every cycle, against the Python reference."""
    rtl = simulate(benches, folder, module, rows)
    expected = python(module, rows)
    assert len(rtl) == len(expected) == len(rows)
    for cycle, (got, want) in enumerate(zip(rtl, expected)):
        assert got == want, f"{module} cycle {cycle}: inputs {rows[cycle]}, RTL {got}, Python {want}"
    return rtl


# lock_detect stimulus

def detect_row(error=0, word=512, enable=1, rst_n=1):
    return {"rst_n": rst_n, "enable": enable, "error": error, "word": word}


def detect_start():
    return [detect_row(rst_n=0), detect_row(rst_n=0)]


def quiet(cycles, word=512):
    return [detect_row((-2, -1, 0, 1, 2)[k % 5], word) for k in range(cycles)]


def ends(cycles, word=512):
    return [detect_row(8 if k % 3 else -8, word) for k in range(cycles)]


def error_sequence(seed, cycles):
    """Quiet runs around the lock length, noise, end-code runs around the loss length and word excursions."""
    generator = np.random.default_rng(seed)
    rows = detect_start()
    word = 512
    while len(rows) < cycles:
        kind = generator.choice(["quiet", "noise", "ends", "excursion", "enable", "reset", "wild"],
                                p=[0.4, 0.15, 0.2, 0.1, 0.05, 0.02, 0.08])
        length = int(generator.integers(1, 4))
        if kind == "quiet":
            length = int(generator.integers(50, 80))
            word = int(generator.integers(21, 1003))
            rows += [detect_row(int(generator.integers(-2, 3)), word) for _ in range(length)]
        elif kind == "noise":
            length = int(generator.integers(1, 12))
            rows += [detect_row(int(generator.integers(-8, 9)), word) for _ in range(length)]
        elif kind == "ends":
            length = int(generator.integers(10, 20))
            rows += [detect_row(int(generator.choice([-8, 8])), word) for _ in range(length)]
        elif kind == "excursion":
            near = [int(generator.integers(16, 26)), int(generator.integers(998, 1008)), 0, 1023]
            rows += [detect_row(int(generator.integers(-2, 3)), near[int(generator.integers(0, 4))])
                     for _ in range(length)]
        elif kind == "enable":
            rows += [detect_row(int(generator.integers(-2, 3)), word, enable=0) for _ in range(length)]
        elif kind == "reset":
            rows += [detect_row(int(generator.integers(-16, 16)), word, rst_n=0) for _ in range(length)]
        else:
            rows += [detect_row(int(generator.integers(-16, 16)), int(generator.integers(0, 1024)))
                     for _ in range(length)]
    return rows[:cycles]


@pytest.mark.parametrize("seed", [20261, 20262])
def test_lock_detect_matches_python(benches, tmp_path, seed):
    rows = error_sequence(seed, 6000)
    rtl = compared(benches, tmp_path, "lock_detect", rows)

    # the sequence locks often and loses lock both ways
    locks = sum(1 for before, after in zip(rtl, rtl[1:]) if after["locked"] and not before["locked"])
    losses = [k for k, out in enumerate(rtl) if out["lost"]]
    by_word = [k for k in losses if not 21 <= rows[k]["word"] <= 1002]
    assert locks >= 10
    assert len(by_word) >= 3 and len(losses) - len(by_word) >= 3


# lock_detect directed

def test_lock_after_exactly_64_quiet_cycles(benches, tmp_path):
    rows = detect_start() + quiet(70)
    locked = [out["locked"] for out in compared(benches, tmp_path, "lock_detect", rows)]
    assert locked[2:2 + 63] == [0] * 63
    assert locked[2 + 63:] == [1] * 7


@pytest.mark.parametrize("error", [3, -3])
def test_one_larger_error_restarts_the_count(benches, tmp_path, error):
    rows = detect_start() + quiet(63) + [detect_row(error)] + quiet(64)
    locked = [out["locked"] for out in compared(benches, tmp_path, "lock_detect", rows)]
    first = locked.index(1)
    assert first == 2 + 63 + 1 + 63


def test_no_lock_at_a_word_end(benches, tmp_path):
    rows = detect_start() + quiet(100, word=20) + quiet(100, word=1003)
    assert not any(out["locked"] for out in compared(benches, tmp_path, "lock_detect", rows))


def test_loss_after_exactly_16_end_codes(benches, tmp_path):
    start = detect_start() + quiet(64)
    rows = start + ends(15) + quiet(1) + ends(16) + quiet(3)
    rtl = compared(benches, tmp_path, "lock_detect", rows)
    locked = [out["locked"] for out in rtl]
    lost = [out["lost"] for out in rtl]
    assert locked[len(start) - 1] == 1

    # 15 end codes and a quiet cycle keep the lock
    assert locked[len(start):len(start) + 16] == [1] * 16
    assert not any(lost[:len(start) + 16])

    # the 16th end code in a row loses it, with a pulse of one cycle
    loss = len(start) + 16 + 15
    assert locked[loss - 1] == 1 and lost[loss - 1] == 0
    assert locked[loss] == 0 and lost[loss] == 1
    assert lost[loss + 1:] == [0] * 3 and locked[loss + 1:] == [0] * 3


@pytest.mark.parametrize("word, loses", [(20, True), (21, False), (1002, False), (1003, True), (0, True), (1023, True)])
def test_loss_at_a_word_end(benches, tmp_path, word, loses):
    start = detect_start() + quiet(64)
    rows = start + quiet(4, word=word) + quiet(2)
    rtl = compared(benches, tmp_path, "lock_detect", rows)
    lost = [out["lost"] for out in rtl[len(start):]]
    locked = [out["locked"] for out in rtl[len(start):]]
    if loses:
        # one pulse, though the word stays at its end
        assert lost == [1, 0, 0, 0, 0, 0] and locked == [0] * 6
    else:
        assert lost == [0] * 6 and locked == [1] * 6


def test_enable_low_clears_everything(benches, tmp_path):
    rows = detect_start() + quiet(64) + [detect_row(enable=0)] + quiet(63) + quiet(1)
    rows += quiet(40) + [detect_row(enable=0)] + quiet(63)
    rtl = compared(benches, tmp_path, "lock_detect", rows)
    locked = [out["locked"] for out in rtl]
    assert locked[65] == 1 and locked[66] == 0
    assert not any(out["lost"] for out in rtl)
    assert locked[67:67 + 63] == [0] * 63 and locked[67 + 63] == 1
    assert not any(locked[-63:])


# regs stimulus

STATUS = {"state": 5, "locked": 1, "cal_fail": 0, "cal_cause": 2, "attempts": 1, "band": 9, "word": 0x2A7,
          "g_p": 0x1234, "g_i": 0xBEEF, "kp_code": 0x9C, "ki_code": 0x0F0F, "measured": 0xABC}
READ_ONLY = {0x10: 0x1215, 0x11: 0x0009, 0x12: 0x02A7, 0x13: 0x1234, 0x14: 0xBEEF, 0x15: 0x009C, 0x16: 0x0F0F,
             0x17: 0x0ABC}
RESET_READ = {0x00: 0x0018, 0x01: 0x0000, 0x02: 0x0200, 0x03: 0x003E, 0x04: 0x00F0, 0x05: 0x0040, **READ_ONLY}
RESET_OUTPUTS = {"read_data": 0, "ratio": 24, "m": 6, "s": 0, "ratio_changed": 0, "restart": 0, "trim_bypass": 0,
                 "band_override_enable": 0, "band_override": 0, "word_override_enable": 0, "word_override": 512,
                 "kp": 62, "ki": 240, "bias_wait": 64}


def access(address=0, data=0, write=0, rst_n=1, **status):
    return {"rst_n": rst_n, "address": address, "write": write, "write_data": data, **STATUS, **status}


def write(address, data):
    return access(address, data, 1)


def regs_start():
    return [access(rst_n=0), access(rst_n=0)]


def register_traffic(seed, cycles):
    generator = np.random.default_rng(seed)
    rows = regs_start()
    mapped = [0, 1, 2, 3, 4, 5] + list(range(0x10, 0x18))
    for _ in range(cycles - len(rows)):
        address = int(generator.choice(mapped)) if generator.random() < 0.8 else int(generator.integers(0, 32))
        data = int(generator.integers(0, 1 << 16))
        if address == 0 and generator.random() < 0.7:
            data = (data & ~0x1F) | int(generator.integers(10, 27))
        status = {name: int(generator.integers(0, 1 << width)) for name, width in regs_reference.INPUTS.items()
                  if name in STATUS}
        rows.append(access(address, data, int(generator.random() < 0.5), int(generator.random() > 0.005), **status))
    return rows


@pytest.mark.parametrize("seed", [7, 8])
def test_regs_match_python(benches, tmp_path, seed):
    rows = register_traffic(seed, 4000)
    rtl = compared(benches, tmp_path, "regs", rows)
    assert sum(out["ratio_changed"] for out in rtl) > 50
    assert sum(out["restart"] for out in rtl) > 50
    assert len({out["ratio"] for out in rtl}) == 13


# regs directed

def test_regs_reset_values(benches, tmp_path):
    rows = [write(address, 0xFFFF) for address in range(32)] + regs_start()
    rows += [access(address) for address in range(32)]
    rtl = compared(benches, tmp_path, "regs", rows)
    assert rtl[33] == RESET_OUTPUTS
    for address in range(32):
        assert rtl[34 + address]["read_data"] == RESET_READ.get(address, 0), f"address {address:#04x}"
        assert {name: value for name, value in rtl[34 + address].items() if name != "read_data"} == \
            {name: value for name, value in RESET_OUTPUTS.items() if name != "read_data"}


READ_BACK = [
    (0x00, 0x0711, 0x0711, {"ratio": 17, "m": 4, "s": 1, "trim_bypass": 1, "band_override_enable": 1,
                            "word_override_enable": 1}),
    (0x00, 0x0000, 0x0011, {"ratio": 17, "trim_bypass": 0, "band_override_enable": 0, "word_override_enable": 0}),
    (0x00, 0x0100, 0x0111, {"ratio": 17, "trim_bypass": 1, "band_override_enable": 0, "word_override_enable": 0}),
    (0x00, 0x0200, 0x0211, {"ratio": 17, "trim_bypass": 0, "band_override_enable": 1, "word_override_enable": 0}),
    (0x00, 0x0400, 0x0411, {"ratio": 17, "trim_bypass": 0, "band_override_enable": 0, "word_override_enable": 1}),
    (0x00, 0xFFFF, 0x0711, {"ratio": 17}),
    (0x01, 0xFFFF, 0x000F, {"band_override": 15}),
    (0x01, 0x0005, 0x0005, {"band_override": 5}),
    (0x02, 0xFFFF, 0x03FF, {"word_override": 1023}),
    (0x02, 0x0155, 0x0155, {"word_override": 0x155}),
    (0x03, 0xFFFF, 0x00FF, {"kp": 255}),
    (0x03, 0x005A, 0x005A, {"kp": 0x5A}),
    (0x04, 0xFFFF, 0xFFFF, {"ki": 0xFFFF}),
    (0x04, 0x1234, 0x1234, {"ki": 0x1234}),
    (0x05, 0xFFFF, 0xFFFF, {"bias_wait": 0xFFFF}),
    (0x05, 0x0100, 0x0100, {"bias_wait": 0x100}),
]


def test_regs_write_and_read_back(benches, tmp_path):
    rows = regs_start()
    for address, data, _, _ in READ_BACK:
        rows += [write(address, data), access(address)]
    rtl = compared(benches, tmp_path, "regs", rows)
    for k, (address, data, readback, outputs) in enumerate(READ_BACK):
        after = rtl[2 + 2 * k]
        assert rtl[3 + 2 * k]["read_data"] == readback, f"{data:#06x} to {address:#04x}"
        assert {name: after[name] for name in outputs} == outputs, f"{data:#06x} to {address:#04x}"


def test_a_read_during_a_write_returns_the_old_value(benches, tmp_path):
    rows = regs_start() + [write(0x03, 0x0077), write(0x03, 0x0011), access(0x03)]
    rtl = compared(benches, tmp_path, "regs", rows)
    assert [out["read_data"] for out in rtl[2:]] == [62, 0x77, 0x11]


def test_ratio_outside_12_to_24_is_ignored(benches, tmp_path):
    outside = list(range(0, 12)) + list(range(25, 32))
    rows = regs_start() + [write(0x00, 0x0100 | ratio) for ratio in outside] + [access(0x00)]
    rtl = compared(benches, tmp_path, "regs", rows)
    assert all(out["ratio"] == 24 and out["ratio_changed"] == 0 for out in rtl)
    assert rtl[-2]["trim_bypass"] == 1
    assert rtl[-1]["read_data"] == 0x0118


def test_every_ratio_sets_m_and_s(benches, tmp_path):
    expected = {12: (3, 0), 13: (3, 1), 14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2), 19: (4, 3),
                20: (5, 0), 21: (5, 1), 22: (5, 2), 23: (5, 3), 24: (6, 0)}
    rows = regs_start()
    for ratio in expected:
        rows += [write(0x00, ratio), access(0x00)]
    rtl = compared(benches, tmp_path, "regs", rows)
    for k, (ratio, (m, s)) in enumerate(expected.items()):
        after = rtl[2 + 2 * k]
        assert (after["ratio"], after["m"], after["s"]) == (ratio, m, s)
        assert 4 * after["m"] + after["s"] == ratio
        assert rtl[3 + 2 * k]["read_data"] == ratio


def test_restart_and_ratio_changed_are_single_pulses(benches, tmp_path):
    rows = regs_start() + [write(0x00, 0x12), access(), access(), write(0x00, 0x12), access(), access(),
                           write(0x00, 0x8012), access(), access(), write(0x00, 0x8014), access(), access(0x00)]
    rtl = compared(benches, tmp_path, "regs", rows)
    changed = [out["ratio_changed"] for out in rtl[2:]]
    restart = [out["restart"] for out in rtl[2:]]
    assert changed == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert restart == [0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 0, 0]
    assert rtl[-1]["read_data"] == 0x0014


def test_read_only_and_unmapped_addresses_ignore_writes(benches, tmp_path):
    rows = regs_start() + [write(address, 0xFFFF) for address in range(6, 32)]
    rows += [write(address, 0x0000) for address in range(6, 32)]
    rows += [access(address) for address in range(32)]
    rtl = compared(benches, tmp_path, "regs", rows)
    controls = {name: value for name, value in RESET_OUTPUTS.items() if name != "read_data"}
    for out in rtl[2:]:
        assert {name: value for name, value in out.items() if name != "read_data"} == controls
    reads = [out["read_data"] for out in rtl[-32:]]
    assert reads == [RESET_READ.get(address, 0) for address in range(32)]


def test_read_only_registers_follow_their_inputs(benches, tmp_path):
    rows = regs_start() + [access(0x10, state=7, locked=0, cal_fail=1, cal_cause=3, attempts=3),
                           access(0x10, state=0, locked=1, cal_fail=0, cal_cause=0, attempts=0),
                           access(0x17, measured=0xFFF), access(0x12, word=1023)]
    rtl = compared(benches, tmp_path, "regs", rows)
    assert [out["read_data"] for out in rtl[2:]] == [0x3327, 0x0010, 0x0FFF, 0x03FF]


# the comparison refuses a broken run

@pytest.mark.parametrize("module", sorted(BENCHES))
def test_a_garbled_vector_file_fails(benches, tmp_path, module):
    good = vector_text(module, detect_start() if module == "lock_detect" else regs_start())
    line = good.splitlines()[0]
    for text in (good + line.replace("0", "g", 1) + "\n", good + line.rsplit(" ", 1)[0] + "\n", ""):
        with pytest.raises(BenchError):
            simulate(benches, tmp_path, module, text=text)


@pytest.mark.parametrize("module", sorted(BENCHES))
def test_a_missing_vector_file_fails(benches, tmp_path, module):
    with pytest.raises(BenchError):
        simulate(benches, tmp_path, module, rows=[], vectors=tmp_path / "absent.txt")


def test_result_reader_refuses_a_broken_line():
    assert read_results("lock_detect", "1 0\n0 1\n") == [{"locked": 1, "lost": 0}, {"locked": 0, "lost": 1}]
    for text in ("1 x\n", "1\n", "1 0 0\n", "1 z\n"):
        with pytest.raises(BenchError):
            read_results("lock_detect", text)


def test_references_refuse_inputs_out_of_range():
    with pytest.raises(ValueError):
        LockDetect().clock(enable=1, error=16, word=512)
    with pytest.raises(ValueError):
        LockDetect().clock(enable=1, error=0, word=1024)
    with pytest.raises(ValueError):
        Regs().clock(**access(data=0x10000))
    with pytest.raises(ValueError):
        Regs().clock(address=0, write_data=0, write=0)


# synthesis

@pytest.mark.parametrize("module", sorted(BENCHES))
def test_synthesis_has_no_latch(module):
    script = (f"read_slang rtl/{module}.sv; synth -top {module}; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch t:$_SR_* t:$sr t:$dlatchsr; stat")
    done = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    assert "Latch inferred" not in done.stdout
    statistics = done.stdout[done.stdout.rindex("Printing statistics"):]
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_\w*DFF\w*$", statistics, re.M))
    assert flops == FLOPS[module]
