"""dpll_logic against its Python reference in closed loop with a simple ring, the reset check and synthesis."""

import importlib.util
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hakea.logic import SOURCES
from hakea.logic import sequencer as steps
from hakea.logic.count import prescaler_gray
from hakea.logic.regs import BAND_OVERRIDE_ENABLE, RESTART, TRIM_BYPASS, WORD_OVERRIDE_ENABLE
from hakea.logic.sequencer import Sequencer
from hakea.logic.top import DpllLogic, OBSERVABLES, OUTPUTS
from hakea.loopmath import tdc_decode

ROOT = Path(__file__).resolve().parent.parent
VECTOR_BENCH = "tests/logic/tb_top_vectors.sv"
INPUTS = ("rst_n", "q", "lead", "count_gray", "reg_address", "reg_write_data", "reg_write")
RESULTS = OUTPUTS + OBSERVABLES
READ_ADDRESSES = (0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x10, 0x11, 0x12, 0x13, 0x14, 0x15, 0x16, 0x17, 0x1F)
RESET_CYCLES = 3


class BenchError(RuntimeError):
    """A bench run that did not give one readable result line per vector."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def run(arguments, timeout, cwd=None):
    """A tool's run in its own process group, so that a time-out also ends its children (yosys
    leaves ABC running otherwise)."""
    process = subprocess.Popen(arguments, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return subprocess.CompletedProcess(arguments, process.returncode, stdout, stderr)


def compile_bench(folder, bench, sources, name):
    vvp = Path(folder) / f"{name}.vvp"
    done = run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / bench), *map(str, sources)], 60)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr[-2000:]}")
    return vvp


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    return compile_bench(folder, VECTOR_BENCH, [ROOT / name for name in SOURCES], "top")


# ring, divider, prescaler and TDC

class Ring:
    """A ring whose frequency rises with the integral word and falls with the band and added
    load, divided by N = 4M + S from the logic's own m and s, with a prescaler count and a
    16-tap TDC on the DIV edge nearest each REF rise."""

    PERIOD = 4e-9

    def __init__(self, top_hz=7.31e9, band_step=0.12, word_step=5e-4, load_step=3e-5, delta=6.5e-12,
                 jitter=1e-12, seed=0):
        self.top_hz, self.band_step, self.word_step, self.load_step = top_hz, band_step, word_step, load_step
        self.delta, self.jitter = delta, jitter
        self.generator = np.random.default_rng(seed)
        self.ratio = 24
        self.since_div = float(self.generator.uniform(0, self.ratio))
        self.count = 0
        self.hz = self.frequency(8, 512, 0)
        self.pending = (0, 0)

    def frequency(self, band, word, p):
        load = -(p & 63) if p & 64 else p & 63
        return (self.top_hz / (1 + self.band_step * band) * (1 + self.word_step * (word - 512))
                * (1 - self.load_step * load))

    def edges_to(self, position):
        """Prescaler edges in the first `position` ring cycles of a DIV period."""
        long = self.ratio % 4
        if position <= 5 * long:
            return math.floor(position / 5)
        return long + math.floor((position - 5 * long) / 4)

    def sample(self):
        """(q, lead) of the TDC at this REF rise, retimed to reach the logic at the next one."""
        if self.since_div < self.ratio / 2:
            late = -self.since_div / self.hz
        else:
            late = (self.ratio - self.since_div) / self.hz
        late += self.generator.normal(0, self.jitter)
        code = round(late / self.delta)
        if code >= 8:
            return 0, 0
        if code <= -8:
            return 0xFFFF, 1
        return (1 << (8 - code)) - 1, int(late < 0)

    def advance(self, outputs):
        """One REF period with the DAC codes and divider setting the logic holds after its edge."""
        self.ratio = 4 * outputs["m"] + outputs["s"]
        self.since_div = min(self.since_div, self.ratio - 1e-9)
        word = bin(outputs["i_u"]).count("1") * 32 + outputs["i_b"]
        self.hz = self.frequency(outputs["band"], word, outputs["p"])
        remaining, position = self.hz * self.PERIOD, self.since_div
        while position + remaining >= self.ratio:
            self.count += self.ratio // 4 - self.edges_to(position)
            remaining -= self.ratio - position
            position = 0.0
        self.count += self.edges_to(position + remaining) - self.edges_to(position)
        self.since_div = position + remaining

    def count_gray(self):
        return prescaler_gray(self.count)


@pytest.mark.parametrize("ratio", [12, 17, 24])
def test_ring_counts_and_tdc(ratio):
    ring = Ring(jitter=0)
    m, s = divmod(ratio, 4)
    outputs = {"m": m, "s": s, "band": 3, "i_u": 0, "i_b": 0, "p": 0}
    ring.advance(outputs)
    on_frequency = ratio * 250e6 / ring.frequency(3, 0, 0)
    ring.top_hz *= on_frequency
    start = ring.count
    for _ in range(64):
        ring.advance(outputs)
    assert abs(ring.count - start - 64 * m) <= 1

    # DIV 3 taps late, then 5 early, then beyond the line either way
    for taps, error in ((3, 3), (-5, -5), (11, 8), (-11, -8)):
        ring.since_div = (ratio - taps * ring.delta * ring.hz) % ratio
        q, lead = ring.sample()
        assert tdc_decode(bin(q).count("1"), bool(q & 1), bool(q >> 15 & 1), bool(lead)) == error


# closed loop on the Python logic, recorded for the RTL

class Step:
    """A register write `delay` cycles after `condition` first holds on the logic's outputs. The
    data can be a function of the outputs at the moment of the write."""

    def __init__(self, condition, address, data, delay=0):
        self.condition, self.address, self.data, self.delay = condition, address, data, delay

    def value(self, outputs):
        self.written = self.data(outputs) if callable(self.data) else self.data
        return self.written


def closed_loop(ring, cycles, script=(), seed=0):
    """Vectors and the reference's outputs, one of each per REF rise, reads at random addresses
    between the writes of the script."""
    generator = np.random.default_rng(seed)
    logic = DpllLogic()
    script = list(script)
    rows, expected, outputs, due = [], [], None, None
    for cycle in range(cycles):
        rst_n = int(cycle >= RESET_CYCLES)
        address, data, write = int(generator.choice(READ_ADDRESSES)), 0, 0
        if rst_n and script:
            if due is None and outputs is not None and script[0].condition(outputs):
                due = cycle + script[0].delay
            if due is not None and cycle >= due:
                step = script.pop(0)
                address, data, write, due = step.address, step.value(outputs), 1, None
        q, lead = ring.pending
        row = {"rst_n": rst_n, "q": q, "lead": lead, "count_gray": ring.count_gray(),
               "reg_address": address, "reg_write_data": data, "reg_write": write}
        sample = ring.sample()
        outputs = logic.clock(**row)
        ring.pending = sample
        ring.advance(outputs)
        rows.append(row)
        expected.append(outputs)
    assert not script, "the script did not run to its end"
    return rows, expected


# RTL runs

def vector_text(rows):
    return "".join(" ".join(f"{row[name]:x}" for name in INPUTS) + "\n" for row in rows)


def read_results(text):
    """One dict per line of the bench's result file, or BenchError."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(RESULTS):
            raise BenchError(f"result line {number} has {len(fields)} fields")
        try:
            row = dict(zip(RESULTS, (int(field, 16) for field in fields)))
        except ValueError:
            raise BenchError(f"result line {number} is not a set of hex numbers: {line!r}") from None
        row["error"] -= (row["error"] & 0x10) << 1
        rows.append(row)
    return rows


def simulate(vvp, folder, rows=None, vectors=None):
    """RTL results for each vector, or BenchError when the run gives no full set of results."""
    folder = Path(folder)
    results = folder / "top_results.txt"
    if vectors is None:
        vectors = folder / "top_vectors.txt"
        vectors.write_text(vector_text(rows))
    done = run([tool("vvp"), "-n", str(vvp), f"+vectors={vectors}", f"+results={results}"], 120)
    cycles = re.findall(r"^cycles = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(cycles) != 1 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the top bench stopped: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    out = read_results(results.read_text())
    if not int(cycles[0]) == len(out) == (len(rows) if rows is not None else len(out)):
        raise BenchError(f"{len(out)} result lines for {cycles[0]} vectors")
    return out


def compared(vvp, folder, ring, cycles, script=(), seed=0):
    """The reference's outputs after checking every RTL result against them, every cycle."""
    rows, expected = closed_loop(ring, cycles, script, seed)
    rtl = simulate(vvp, folder, rows)
    assert len(rtl) == len(expected) == cycles
    for cycle, (got, want) in enumerate(zip(rtl, expected)):
        wrong = {name: (got[name], want[name]) for name in RESULTS if got[name] != want[name]}
        assert not wrong, f"cycle {cycle}: RTL and Python differ (RTL, Python) {wrong}, inputs {rows[cycle]}"
    return expected


def first(outputs, condition, start=0):
    """The first cycle from start at which condition holds, or None."""
    return next((cycle for cycle in range(start, len(outputs)) if condition(outputs[cycle])), None)


def visited(outputs):
    """States in the order entered, without repeats in a row."""
    order = []
    for row in outputs:
        if not order or order[-1] != row["state"]:
            order.append(row["state"])
    return order


def in_state(state):
    return lambda row: row["state"] == state


def is_locked(row):
    return row["locked"] == 1


# Every change of state the sequencer may make, trim bypass and overrides included
MOVES = {
    (steps.BIAS_WAIT, steps.BAND_SEARCH), (steps.BIAS_WAIT, steps.FREQ_LOCK), (steps.BIAS_WAIT, steps.ACQUIRE),
    (steps.BAND_SEARCH, steps.FREQ_LOCK), (steps.BAND_SEARCH, steps.ACQUIRE),
    (steps.FREQ_LOCK, steps.ACQUIRE), (steps.ACQUIRE, steps.TRIM), (steps.ACQUIRE, steps.TRACK),
    (steps.TRIM, steps.TRACK),
}
RETRIES = {steps.BAND_SEARCH, steps.FREQ_LOCK, steps.ACQUIRE, steps.PARKED}


def check_moves(outputs):
    """Every change of state is a step forward, a new attempt or parking."""
    order = visited(outputs)
    for before, after in zip(order, order[1:]):
        assert (before, after) in MOVES or (before != steps.BIAS_WAIT and after in RETRIES), \
            f"{steps.STATES[before]} to {steps.STATES[after]} in {order}"


def attempts_to_lock(outputs, start=0):
    """Cycle of the first lock from start and the trims it took, after checking the way there."""
    lock = first(outputs, is_locked, start)
    assert lock is not None, f"no lock, states {visited(outputs[start:])}"
    check_moves(outputs[start:lock + 1])
    assert outputs[lock]["state"] == steps.TRACK
    assert not any(row["cal_fail"] for row in outputs[start:lock + 1])
    assert outputs[lock]["attempts"] <= 2
    trims = visited(outputs[start:lock + 1]).count(steps.TRIM)
    return lock, trims


COLD_START = [steps.BIAS_WAIT, steps.BAND_SEARCH, steps.FREQ_LOCK, steps.ACQUIRE, steps.TRIM, steps.TRACK]


# cold start to lock

@pytest.mark.parametrize("ratio", [12, 18, 24])
def test_cold_start_locks(bench, tmp_path, ratio):
    script = [] if ratio == 24 else [Step(lambda row: True, 0x00, ratio)]
    outputs = compared(bench, tmp_path, Ring(seed=1), 5000, script, seed=1)
    lock, trims = attempts_to_lock(outputs)
    print(f"N = {ratio}: locked {lock - RESET_CYCLES + 1} cycles after reset, {trims} trims")
    assert visited(outputs[:lock + 1])[:5] == COLD_START[:5]
    assert all(row["locked"] and row["state"] == steps.TRACK and row["attempts"] == 0 for row in outputs[lock + 1:])
    assert 4 * outputs[-1]["m"] + outputs[-1]["s"] == ratio
    assert outputs[lock]["loop_kp"] == outputs[lock]["kp_code"] > 0
    assert outputs[lock]["loop_ki"] == outputs[lock]["ki_code"] > 0
    assert not any(row["gear"] for row in outputs[lock:])


def test_unreachable_ring_parks(bench, tmp_path):
    ring = Ring(top_hz=2.0e9, seed=5)
    restart = Step(in_state(steps.PARKED), 0x00, RESTART | 24, delay=20)
    outputs = compared(bench, tmp_path, ring, 3400, [restart], seed=5)
    parked = first(outputs, in_state(steps.PARKED))
    assert parked is not None, f"never parked, states {visited(outputs)}"
    assert visited(outputs[:parked + 1]) == [0, 1, 2, 1, 2, 1, 2, 6]
    assert [row["attempts"] for row in outputs[parked - 2:parked + 1]] == [2, 2, 3]
    row = outputs[parked]
    assert (row["cal_fail"], row["cal_cause"], row["attempts"]) == (1, steps.OUT_OF_RANGE, 3)
    assert (row["p"], row["loop_run"], row["band"]) == (0, 0, 0)
    assert not any(row["locked"] for row in outputs)

    # RESTART leaves the parked state and clears the failure
    leave = first(outputs, lambda row: row["state"] != steps.PARKED, parked)
    assert leave is not None and outputs[leave]["state"] == steps.BAND_SEARCH
    assert (outputs[leave]["cal_fail"], outputs[leave]["attempts"]) == (0, 0)
    # the DAC word follows the preset one clock later
    held = outputs[parked + 1:leave]
    assert len(held) > 20
    assert all(row["word"] == 512 and row["p"] == 0 and row["cal_fail"] and row["band"] == 0 for row in held)


def test_ratio_write_while_locked_restarts(bench, tmp_path):
    change = Step(is_locked, 0x00, 18, delay=100)
    outputs = compared(bench, tmp_path, Ring(seed=0), 7000, [change], seed=0)
    lock, _ = attempts_to_lock(outputs)
    search = first(outputs, in_state(steps.BAND_SEARCH), lock)
    assert search is not None and not outputs[search]["locked"]
    assert outputs[search - 1]["state"] == steps.TRACK and outputs[search - 1]["locked"]
    assert 4 * outputs[search]["m"] + outputs[search]["s"] == 18
    relock, _ = attempts_to_lock(outputs, search)
    assert visited(outputs[search:relock + 1])[:4] == COLD_START[1:5]


def test_register_writes_mid_sequence(bench, tmp_path):
    ring = Ring(seed=11)
    script = [
        Step(in_state(steps.BAND_SEARCH), 0x03, 0x0050, delay=30),
        Step(in_state(steps.BAND_SEARCH), 0x04, 0x0100),
        Step(in_state(steps.BAND_SEARCH), 0x00, TRIM_BYPASS | 24),
    ]
    outputs = compared(bench, tmp_path, ring, 3000, script, seed=11)
    lock, trims = attempts_to_lock(outputs)
    assert trims == 0
    assert visited(outputs[:lock + 1]) == [0, 1, 2, 3, 5]
    assert (outputs[lock]["loop_kp"], outputs[lock]["loop_ki"]) == (0x50, 0x100)
    acquire = [row for row in outputs if row["state"] == steps.ACQUIRE]
    assert all(row["gear"] and (row["loop_kp"], row["loop_ki"]) == (0x50, 0x100) for row in acquire[1:])


def abandoning_script():
    """RESTART in the middle of the frequency lock, then in the middle of the trim with both
    overrides set, so that the next trim starts while the abandoned one would still be running."""
    overrides = RESTART | BAND_OVERRIDE_ENABLE | WORD_OVERRIDE_ENABLE | 24
    return [
        Step(in_state(steps.FREQ_LOCK), 0x00, RESTART | 24, delay=150),
        Step(in_state(steps.TRIM), 0x01, lambda row: row["band"], delay=100),
        Step(in_state(steps.TRIM), 0x02, lambda row: row["integral"] >> 16),
        Step(in_state(steps.TRIM), 0x00, overrides),
    ]


def test_restart_abandons_a_search_and_a_trim(bench, tmp_path):
    outputs = compared(bench, tmp_path, Ring(seed=2), 2600, abandoning_script(), seed=2)
    order = visited(outputs)
    assert order[:8] == [0, 1, 2, 1, 2, 3, 4, 3], order
    trims = [cycle for cycle in range(1, len(outputs))
             if outputs[cycle]["state"] == steps.TRIM and outputs[cycle - 1]["state"] != steps.TRIM]
    assert len(trims) >= 2 and trims[1] - trims[0] < 400
    lock, _ = attempts_to_lock(outputs, trims[1])
    assert outputs[lock]["kp_code"] > 0


def test_restart_and_overrides(bench, tmp_path):
    ring = Ring(seed=1)
    searched = []

    def relocked(row):
        if row["state"] == steps.BAND_SEARCH:
            searched.append(row)
        return bool(searched) and is_locked(row)

    script = [
        Step(is_locked, 0x00, RESTART | 24, delay=80),
        Step(relocked, 0x01, lambda row: row["band"], delay=40),
        Step(is_locked, 0x02, lambda row: row["integral"] >> 16),
        Step(is_locked, 0x00, RESTART | BAND_OVERRIDE_ENABLE | WORD_OVERRIDE_ENABLE | 24),
    ]
    outputs = compared(bench, tmp_path, ring, 7600, script, seed=1)

    # RESTART while locked begins again at band search
    lock, _ = attempts_to_lock(outputs)
    restart = first(outputs, in_state(steps.BAND_SEARCH), lock)
    assert restart is not None and outputs[restart - 1]["locked"]
    relock, _ = attempts_to_lock(outputs, restart)
    assert visited(outputs[restart:relock + 1])[:4] == COLD_START[1:5]

    # with both overrides, RESTART goes straight to ACQUIRE from the written band and word
    band, word = script[1].written, script[2].written
    again = first(outputs, in_state(steps.ACQUIRE), relock)
    assert again is not None and outputs[again - 1]["state"] == steps.TRACK
    assert outputs[again]["band"] == band and not outputs[again]["loop_run"]
    assert outputs[again + 1]["integral"] >> 16 == word
    last, _ = attempts_to_lock(outputs, again)
    assert set(visited(outputs[again:last + 1])) <= {steps.ACQUIRE, steps.TRIM, steps.TRACK}
    assert all(row["band"] == band for row in outputs[again:])


# frequency lock on an end code

class DriftingRing(Ring):
    """A Ring whose bands move as soon as band search ends and are back in place at the next one,
    so every search picks the same band. `offsets` maps a band to where N * REF lies against its
    moved mid code frequency (0.25 is 25% above it, beyond u = 30 at 5e-4 a code)."""

    def __init__(self, offsets, **options):
        self.offsets, self.factors, self.searching = offsets, {}, False
        super().__init__(**options)

    def frequency(self, band, word, p):
        factor = 1.0 if self.searching else self.factors.get(band, 1.0)
        return super().frequency(band, word, p) * factor

    def advance(self, outputs):
        if not self.factors:
            target = (4 * outputs["m"] + outputs["s"]) * 250e6
            self.factors = {band: target / (1 + offset) / Ring.frequency(self, band, 512, 0)
                            for band, offset in self.offsets.items()}
        self.searching = outputs["state"] == steps.BAND_SEARCH
        super().advance(outputs)


def lock_bands(outputs):
    """Bands held during frequency lock, in order, without repeats in a row."""
    order = []
    for row in outputs:
        if row["state"] == steps.FREQ_LOCK and (not order or order[-1] != row["band"]):
            order.append(row["band"])
    return order


# At N = 24 band search picks band 2, which then sits 25% below or above the target
@pytest.mark.parametrize("offset, neighbour", [(0.25, 1), (-0.25, 3)])
def test_an_end_code_moves_one_band(bench, tmp_path, offset, neighbour):
    outputs = compared(bench, tmp_path, DriftingRing({2: offset}, seed=3), 4000, seed=3)
    lock, trims = attempts_to_lock(outputs)
    assert visited(outputs[:lock + 1]) == COLD_START
    assert lock_bands(outputs) == [2, neighbour]
    assert outputs[lock]["band"] == neighbour and outputs[lock]["attempts"] == 0
    assert 100 < outputs[lock]["word"] < 900
    assert not any(row["attempts"] for row in outputs)


def test_a_neighbour_at_its_other_end_sends_the_lock_back(bench, tmp_path):
    outputs = compared(bench, tmp_path, DriftingRing({2: 0.243, 1: -0.245}, seed=3), 4000, seed=3)
    lock, _ = attempts_to_lock(outputs)
    assert visited(outputs[:lock + 1]) == COLD_START
    assert lock_bands(outputs) == [2, 1, 2]
    assert outputs[lock]["band"] == 2 and outputs[lock]["attempts"] == 0
    assert 990 <= outputs[lock]["word"] < 1003

    # the DAC word is at the first band's end code before the loop closes
    closing = first(outputs, in_state(steps.ACQUIRE))
    assert outputs[closing]["word"] == 31 * 32 + 16 and not outputs[closing]["loop_run"]


def test_an_end_code_after_the_move_fails_the_attempt(bench, tmp_path):
    outputs = compared(bench, tmp_path, DriftingRing({2: 0.25, 1: 0.35}, seed=3), 3600, seed=3)
    parked = first(outputs, in_state(steps.PARKED))
    assert parked is not None, f"never parked, states {visited(outputs)}"
    assert visited(outputs[:parked + 1]) == [0, 1, 2, 1, 2, 1, 2, 6]
    assert lock_bands(outputs) == [2, 1] * 3
    assert [row["attempts"] for row in outputs[parked - 2:parked + 1]] == [2, 2, 3]
    row = outputs[parked]
    assert (row["cal_fail"], row["cal_cause"], row["band"]) == (1, steps.OUT_OF_RANGE, 2)
    assert not any(row["locked"] for row in outputs)


END_SLIPS = {
    "band moved the wrong way": ("sequencer.sv", "at_top ? band - 4'd1 : band + 4'd1", "at_top ? band + 4'd1 : band - 4'd1",
                                 {2: 0.25}),
    "lock preset kept on the way back": ("sequencer.sv", "state_next == FREQ_LOCK && !returning_next",
                                         "state_next == FREQ_LOCK", {2: 0.243, 1: -0.245}),
}


@pytest.mark.parametrize("slip", sorted(END_SLIPS))
def test_comparison_catches_a_slip_in_the_band_move(tmp_path, slip):
    name, old, new, offsets = END_SLIPS[slip]
    copies = {path.name: path for path in rtl_files(tmp_path, [(name, old, new)])}
    vvp = compile_bench(tmp_path, VECTOR_BENCH, [copies[Path(source).name] for source in SOURCES], "slipped")
    with pytest.raises(AssertionError, match="RTL and Python differ"):
        compared(vvp, tmp_path, DriftingRing(offsets, seed=3), 2000, seed=3)


# the comparison must catch these slips

SLIPS = {
    "bias wait one short": ("sequencer.sv", "17'(timer) + 17'd1 >= 17'(bias_wait)", "17'(timer) + 17'd2 >= 17'(bias_wait)"),
    "unary code off by one": ("dpll_logic.sv", "{lock_u, 5'd16, 16'd0}", "{lock_u, 5'd15, 16'd0}"),
    "band held from the wrong state": ("dpll_logic.sv", "(next_state == BAND_SEARCH) ? next_search_band",
                                       "(next_state == FREQ_LOCK) ? next_search_band"),
    "abandoned trim left running": ("dpll_logic.sv", "assign trim_rst_n = rst_n && !(trim_busy && state != TRIM);",
                                    "assign trim_rst_n = rst_n;"),
    "band register a cycle late": ("sequencer.sv", "rst_n ? band_next : MID_BAND", "rst_n ? band : MID_BAND"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_comparison_catches(tmp_path, slip):
    name, old, new = SLIPS[slip]
    copies = {path.name: path for path in rtl_files(tmp_path, [(name, old, new)])}
    vvp = compile_bench(tmp_path, VECTOR_BENCH, [copies[Path(source).name] for source in SOURCES], "slipped")
    with pytest.raises(AssertionError, match="RTL and Python differ"):
        compared(vvp, tmp_path, Ring(seed=2), 1600, abandoning_script(), seed=2)


def test_comparison_catches_a_lock_flag_a_cycle_late(tmp_path):
    # registered from the flags after the edge rather than their next values, as a fix of the
    # gate after the flops that added a cycle would be
    late = ("dpll_logic.sv", "locked <= next_lock_found && next_state == TRACK;",
            "locked <= lock_found && state == TRACK;")
    copies = {path.name: path for path in rtl_files(tmp_path, [late])}
    vvp = compile_bench(tmp_path, VECTOR_BENCH, [copies[Path(source).name] for source in SOURCES], "late")
    with pytest.raises(AssertionError, match="RTL and Python differ.*'locked'"):
        compared(vvp, tmp_path, Ring(seed=2), 2600, abandoning_script(), seed=2)


# the vector bench must refuse broken input

def test_missing_vector_file_fails(bench, tmp_path):
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, vectors=tmp_path / "absent.txt")


def test_garbled_vector_file_fails(bench, tmp_path):
    rows, _ = closed_loop(Ring(), 8)
    text = vector_text(rows).splitlines(True)
    text[5] = "1 ff 0 zz 0\n"
    (tmp_path / "garbled.txt").write_text("".join(text))
    with pytest.raises(BenchError):
        simulate(bench, tmp_path, vectors=tmp_path / "garbled.txt")


@pytest.mark.parametrize("line", ["", "1 2 3", "x " * len(RESULTS)])
def test_read_results_refuses_a_broken_line(line):
    with pytest.raises(BenchError):
        read_results(line + "\n")


# sequencer reference, directed

def sequencer_inputs(**changes):
    values = {name: 0 for name in steps.INPUTS}
    values.update(bias_wait=64, kp=62, ki=240, word_override=512)
    values.update(changes)
    return values


def test_bias_wait_length():
    for wait in (0, 1, 5, 64):
        sequencer = Sequencer()
        low = 0
        while sequencer.clock(**sequencer_inputs(bias_wait=wait))["bias_en"] == 0:
            low += 1
        assert low + 1 == max(wait, 1)
        assert sequencer.state == steps.BAND_SEARCH and sequencer.search_start == 1


def test_third_failure_parks_and_restart_clears():
    sequencer = Sequencer()
    sequencer.clock(**sequencer_inputs(bias_wait=1))
    for attempt in range(3):
        assert sequencer.state == steps.BAND_SEARCH
        sequencer.clock(**sequencer_inputs(search_done=1, search_band=3))
        assert sequencer.state == steps.FREQ_LOCK and sequencer.band == 3
        sequencer.clock(**sequencer_inputs(lock_done=1, lock_u=9))
        assert sequencer.state == steps.ACQUIRE and sequencer.preset_word == 9 * 32 + 16
        for cycle in range(steps.ACQUIRE_LIMIT):
            assert sequencer.state == steps.ACQUIRE and sequencer.gear == 1
            sequencer.clock(**sequencer_inputs(error=3))
    assert (sequencer.state, sequencer.cal_fail, sequencer.cal_cause) == (steps.PARKED, 1, steps.ACQUIRE_TIMEOUT)
    assert (sequencer.preset_word, sequencer.band, sequencer.attempts, sequencer.loop_run) == (512, 3, 3, 0)
    for _ in range(50):
        sequencer.clock(**sequencer_inputs(lost=1, search_done=1))
    assert sequencer.state == steps.PARKED
    sequencer.clock(**sequencer_inputs(restart=1))
    assert (sequencer.state, sequencer.cal_fail, sequencer.attempts) == (steps.BAND_SEARCH, 0, 0)


def test_acquire_needs_sixteen_quiet_cycles_in_a_row():
    sequencer = Sequencer()
    sequencer.clock(**sequencer_inputs(bias_wait=1))
    sequencer.clock(**sequencer_inputs(search_done=1, search_band=3))
    sequencer.clock(**sequencer_inputs(lock_done=1, lock_u=9))
    errors = [0] * 5 + [3] + [2, -2, 1, 0] * 4
    for error in errors[:-1]:
        sequencer.clock(**sequencer_inputs(error=error, integral=(600 << 16) + 0x8000))
        assert sequencer.state == steps.ACQUIRE
    sequencer.clock(**sequencer_inputs(error=errors[-1], integral=(600 << 16) + 0x8000))
    assert (sequencer.state, sequencer.trim_start, sequencer.loop_run) == (steps.TRIM, 1, 0)
    assert (sequencer.preset_word, sequencer.preset_fraction) == (600, 0x8000)


def test_no_lock_in_track_counts_and_a_lock_clears():
    sequencer = Sequencer()
    sequencer.clock(**sequencer_inputs(bias_wait=1))
    sequencer.clock(**sequencer_inputs(search_done=1))
    sequencer.clock(**sequencer_inputs(lock_done=1, lock_u=16))
    sequencer.clock(**sequencer_inputs())
    for _ in range(16):
        sequencer.clock(**sequencer_inputs(trim_bypass=1))
    assert sequencer.state == steps.TRACK and sequencer.loop_run == 1 and sequencer.gear == 0
    for _ in range(steps.TRACK_LIMIT):
        assert sequencer.state == steps.TRACK
        sequencer.clock(**sequencer_inputs())
    assert (sequencer.state, sequencer.attempts) == (steps.BAND_SEARCH, 1)
    sequencer.state, sequencer.loop_run = steps.TRACK, 1
    sequencer.clock(**sequencer_inputs(locked=1))
    assert sequencer.attempts == 0


def in_freq_lock(band, **changes):
    sequencer = Sequencer()
    sequencer.clock(**sequencer_inputs(bias_wait=1, **changes))
    if sequencer.state == steps.BAND_SEARCH:
        sequencer.clock(**sequencer_inputs(search_done=1, search_band=band, **changes))
    assert (sequencer.state, sequencer.band, sequencer.lock_start) == (steps.FREQ_LOCK, band, 1)
    return sequencer


def lock_ends(sequencer, u, out_of_range=0, **changes):
    sequencer.clock(**sequencer_inputs(lock_done=1, lock_u=u, lock_out_of_range=out_of_range, **changes))
    return sequencer


@pytest.mark.parametrize("u, neighbour", [(31, 4), (0, 6)])
def test_an_end_code_moves_once_an_attempt(u, neighbour):
    sequencer = lock_ends(in_freq_lock(5), u)
    assert (sequencer.state, sequencer.band, sequencer.lock_start, sequencer.lock_preset) == \
        (steps.FREQ_LOCK, neighbour, 1, 1)
    assert sequencer.attempts == 0
    sequencer.clock(**sequencer_inputs())
    assert (sequencer.state, sequencer.lock_start) == (steps.FREQ_LOCK, 0)

    # the same end code again fails the attempt, and the next attempt may move again
    lock_ends(sequencer, u)
    assert (sequencer.state, sequencer.attempts, sequencer.search_start) == (steps.BAND_SEARCH, 1, 1)
    sequencer.clock(**sequencer_inputs(search_done=1, search_band=5))
    lock_ends(sequencer, u)
    assert (sequencer.state, sequencer.band, sequencer.lock_start) == (steps.FREQ_LOCK, neighbour, 1)


@pytest.mark.parametrize("out_of_range, state, attempts", [(0, steps.ACQUIRE, 0), (1, steps.BAND_SEARCH, 1)])
def test_after_the_move_a_middle_code_is_judged_as_before(out_of_range, state, attempts):
    sequencer = lock_ends(lock_ends(in_freq_lock(5), 31), 12, out_of_range)
    assert (sequencer.state, sequencer.attempts, sequencer.band) == (state, attempts, 4)
    if state == steps.ACQUIRE:
        assert sequencer.preset_word == 12 * 32 + 16


@pytest.mark.parametrize("band, u", [(0, 31), (15, 0)])
def test_an_end_code_without_a_neighbour_is_judged_as_before(band, u):
    sequencer = lock_ends(in_freq_lock(band), u)
    assert (sequencer.state, sequencer.band, sequencer.preset_word) == (steps.ACQUIRE, band, u * 32 + 16)
    sequencer = lock_ends(in_freq_lock(band), u, out_of_range=1)
    assert (sequencer.state, sequencer.attempts) == (steps.BAND_SEARCH, 1)


def test_the_band_override_is_never_moved():
    changes = {"band_override_enable": 1, "band_override": 5}
    sequencer = lock_ends(in_freq_lock(5, **changes), 31, **changes)
    assert (sequencer.state, sequencer.band, sequencer.preset_word) == (steps.ACQUIRE, 5, 31 * 32 + 16)


@pytest.mark.parametrize("first, second, neighbour", [(31, 0, 4), (0, 31, 6)])
def test_the_opposite_end_code_goes_back_to_the_first_band(first, second, neighbour):
    sequencer = lock_ends(lock_ends(in_freq_lock(5), first), second)
    assert sequencer.band == 5 and sequencer.preset_word == first * 32 + 16
    assert (sequencer.state, sequencer.lock_preset, sequencer.lock_start) == (steps.FREQ_LOCK, 0, 0)
    sequencer.clock(**sequencer_inputs())
    assert (sequencer.state, sequencer.loop_run, sequencer.band) == (steps.ACQUIRE, 0, 5)
    assert (sequencer.preset_word, sequencer.attempts) == (first * 32 + 16, 0)

    # not when the first band was out of range as well
    sequencer = lock_ends(lock_ends(in_freq_lock(5), first, out_of_range=1), second)
    assert (sequencer.state, sequencer.attempts, sequencer.band) == (steps.BAND_SEARCH, 1, neighbour)


def test_a_park_after_a_move_holds_the_band_found():
    sequencer = in_freq_lock(5)
    for attempt in range(steps.ATTEMPTS_MAX):
        if attempt:
            sequencer.clock(**sequencer_inputs(search_done=1, search_band=5))
        lock_ends(lock_ends(sequencer, 31), 31)
    assert (sequencer.state, sequencer.cal_cause, sequencer.attempts) == (steps.PARKED, steps.OUT_OF_RANGE, 3)
    assert (sequencer.band, sequencer.preset_word) == (5, 512)


def test_restart_on_the_way_back_wins():
    sequencer = lock_ends(lock_ends(in_freq_lock(5), 31), 0)
    sequencer.clock(**sequencer_inputs(restart=1))
    assert (sequencer.state, sequencer.search_start, sequencer.preset_word) == (steps.BAND_SEARCH, 1, 512)
    sequencer.clock(**sequencer_inputs(search_done=1, search_band=5))
    lock_ends(sequencer, 31)
    assert (sequencer.state, sequencer.band, sequencer.lock_start) == (steps.FREQ_LOCK, 4, 1)


# reset and synthesis

def reset_unknowns(folder, sources):
    """The logic bench's own reset count."""
    spec = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.run_reset(Path(folder), sources)


def test_reset_leaves_no_unknown(tmp_path):
    unknowns = reset_unknowns(tmp_path, [ROOT / name for name in SOURCES])
    print(f"reset_unknowns = {unknowns}")
    assert unknowns == 0


def test_reset_check_counts_a_register_without_reset(tmp_path):
    sources = []
    for name in SOURCES:
        text = (ROOT / name).read_text()
        if name == "rtl/sequencer.sv":
            line = "      cal_fail        <= 1'b0;\n"
            assert text.count(line) == 1
            text = text.replace(line, "")
        path = tmp_path / Path(name).name
        path.write_text(text)
        sources.append(path)
    assert reset_unknowns(tmp_path, sources) > 0


def rtl_files(folder=None, edits=()):
    """Every RTL file, or copies of them in folder with (file name, old, new) edits."""
    paths = sorted((ROOT / "rtl").glob("*.sv"))
    if folder is None:
        return paths
    copies = []
    for path in paths:
        text = path.read_text()
        for name, old, new in edits:
            if path.name == name:
                assert text.count(old) == 1, f"{old!r} is not once in {name}"
                text = text.replace(old, new)
        copy = Path(folder) / path.name
        copy.write_text(text)
        copies.append(copy)
    return copies


def synthesis(folder=None, edits=()):
    """yosys on every RTL file, with dpll_logic as the top."""
    paths = rtl_files(folder, edits)
    script = (f"read_slang {' '.join(map(str, paths))}; synth -top dpll_logic; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch t:$_SR_* t:$sr; stat")
    return run([tool("yosys"), "-p", script], 300, cwd=ROOT)


def test_synthesis_has_no_latch_and_no_undriven_signal():
    done = synthesis()
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    assert re.search(r"^Found and reported 0 problems\.$", done.stdout, re.M)
    cells = re.findall(r"^\s+(\d+) cells$", done.stdout, re.M)
    assert cells and int(cells[-1]) > 5000


def test_synthesis_check_catches_a_missing_default(tmp_path):
    # read_slang turns the register that a missing default would hold into a loop, which check finds
    done = synthesis(tmp_path, [("sequencer.sv", "    band_next            = band;\n", "")])
    assert done.returncode != 0
    assert re.search(r"^ERROR: Found \d+ problems in 'check -assert'", done.stdout + done.stderr, re.M)


# yosys's check passes an undriven variable as read by read_slang, so Verilator's lint looks for them
DRIVER_WARNINGS = re.compile(r"^%(?:Warning|Error)-(UNDRIVEN|MULTIDRIVEN|LATCH|UNOPTFLAT|COMBDLY)\b.*$", re.M)


def lint(folder=None, edits=()):
    paths = [path for path in rtl_files(folder, edits) if path.name in {Path(name).name for name in SOURCES}]
    done = run([tool("verilator"), "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "dpll_logic",
                *map(str, paths)], 120)
    if re.search(r"^%Error(?!-)", done.stderr, re.M):
        raise BenchError(f"Verilator could not read the RTL: {done.stderr[-2000:]}")
    return DRIVER_WARNINGS.findall(done.stderr)


def test_lint_finds_no_undriven_signal():
    assert lint() == []


def test_lint_catches_an_undriven_signal(tmp_path):
    assert lint(tmp_path, [("dpll_logic.sv", "  assign target = {m, 6'd0};\n", "")]) == ["UNDRIVEN"]
