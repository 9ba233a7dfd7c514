"""Cases of the whole loop logic closed around the plant, for the cocotb bench and the Python top alone."""

import json
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from typing import Callable, Optional

import numpy as np

from hakea import fit as fitting
from hakea import model
from hakea.coldstart import dac_word, start_phase
from hakea.logic import regs
from hakea.logic import sequencer as steps
from hakea.logic.count import prescaler_gray
from hakea.logic.top import DpllLogic
from hakea.loopmath import tdc_decode
from hakea.plant import COUNT_MODULUS, F_REF, MID_CODE, PERIOD, Plant, prescaler_edges

ROOT = Path(__file__).resolve().parent.parent.parent
FITS = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
RATIOS = (12, 18, 24)
RESIDUES = (-0.136, 0.136)
PHASES = (3, 11)

RESET_RISES = 2
LOCK_LIMIT = 2500        # REF cycles in 10 us
MOST_CYCLES = 5000       # a start is followed this far, to tell a slow lock from none
HOLD_CYCLES = 128
RESTART_RISES = 3        # from the rise that takes a write to the sequencer in band search
CASE_LIMIT = 40000
SHOWN = 10

G = model.G
INTEGRAL_RATIO = model.INTEGRAL_RATIO
GAIN_TOLERANCE = 0.05
WORD_LOW, WORD_HIGH = 20, 1003
WRAP_JUMP = 512
CLOSED = (steps.ACQUIRE, steps.TRACK)
CODE_OUTPUTS = ("band", "i_u", "i_b", "p")

# TDC words that decode to each error code (ones from the left, lead)
TDC_WORDS = {}
for _ones in range(17):
    for _lead in (0, 1):
        _q = (1 << _ones) - 1
        TDC_WORDS.setdefault(int(tdc_decode(_ones, bool(_q & 1), bool(_q >> 15 & 1), bool(_lead))), (_q, _lead))


class Aborted(Exception):
    """The case cannot go on, for example because the DAC codes are unknown."""


def fit_path(corner):
    return FITS / f"fit_{corner}.json"


def ratio_of(outputs):
    return 4 * outputs["m"] + outputs["s"]


def signed_p(p):
    return -(p & 63) if p & 64 else p & 63


# plant

class Ring:
    """The plant, rebuilt at the new ratio whenever the logic's m and s change, as the dividers
    follow them. The prescaler count carries on across a rebuild, since its counter runs free."""

    def __init__(self, fit, ratio, phase, draw="nominal"):
        self.fit, self.phase, self.draw = fit, phase, draw
        self.plant = Plant(fit, ratio, start_phase(phase), draw)
        self.offset = 0
        self.count = 0
        self.rejoin = False

    @property
    def ratio(self):
        return self.plant.ratio

    def set_ratio(self, ratio):
        # Residues are relative to N and do not carry over; no case rescales a band and then changes N.
        self.plant = Plant(self.fit, ratio, start_phase(self.phase), self.draw)
        self.rejoin = True

    def set_residue(self, band, residue):
        self.plant.set_residue(band, residue)

    def scale(self, band, factor):
        """Rescales a band to `factor` times its fitted table."""
        mid = fitting.oscillator_table(self.fit, band, self.draw)[MID_CODE]
        self.plant.set_residue(band, factor * mid / (self.ratio * F_REF) - 1)

    def frequency(self, band, word, p):
        return self.plant.frequency(band, word, p)

    def cycle(self, band, word, p):
        sample = self.plant.cycle(band, word, p)
        if self.rejoin:
            pulses = len(prescaler_edges(self.ratio))
            step = round(sample["frequency"] * PERIOD * pulses / self.ratio)
            self.offset = (self.count + step - sample["count"]) % COUNT_MODULUS
            self.rejoin = False
        count = (sample["count"] + self.offset) % COUNT_MODULUS
        self.count = count
        return {**sample, "count": count, "count_gray": prescaler_gray(count)}


def shaped_fit(corner, ratio, g_integral, g_proportional=0.0075, updown=0.0, unequal=0.0):
    """A fitted set reshaped so that, at N * f_ref in the band that band search will choose, the
    integral DAC moves DIV by g_integral TDC LSBs a cycle a code and the proportional DAC by
    g_proportional (the mean of its add and remove banks, which differ by `updown`). Odd integral
    steps are `unequal` larger than even ones. The TDC is uniform with the corner's step, and
    the other bands keep the same relative slopes."""
    base = fitting.load(fit_path(corner))
    target = ratio * F_REF
    delta = base.delta_s
    unit = ratio * F_REF ** 2 * delta          # Hz of ring frequency for one LSB a cycle
    mids = 10.5e9 * 0.88 ** np.arange(fitting.BANDS)
    chosen = model.band_search(mids, target)

    # integral DAC currents: odd steps `unequal` larger than even ones, same mean step
    sizes = np.where(np.arange(fitting.CODES - 1) % 2 == 1, 1 + unequal / 2, 1 - unequal / 2)
    currents = np.concatenate([[1.0], 1.0 + np.cumsum(sizes) / (fitting.CODES - 1)]) * 1e-3

    hz, add, remove = [], [], []
    for band, mid in enumerate(mids):
        slope = g_integral * unit * (1 if band == chosen else mid / target)
        hz.append(np.array([mid - slope * MID_CODE, mid + slope * (fitting.CODES - 1 - MID_CODE)]))
        mean = g_proportional * unit * (1 if band == chosen else mid / target)
        add.append(-mean * 2 / (2 + updown))
        remove.append(-mean * 2 * (1 + updown) / (2 + updown))
    thresholds = delta * (np.arange(1, fitting.THRESHOLDS + 1) - 8.5)
    return replace(base, codes=tuple(np.array([0, fitting.CODES - 1]) for _ in mids), hz=tuple(hz),
                   proportional=(np.array(add) + np.array(remove)) / 2, add=np.array(add), remove=np.array(remove),
                   nominal_a=currents, worst_a=currents, delta_s=delta, thresholds_s=thresholds)


def slowed_fit(corner, factor):
    """Every band of a corner's fit `factor` times as fast."""
    base = fitting.load(fit_path(corner))
    return replace(base, hz=tuple(np.asarray(hz) * factor for hz in base.hz), add=base.add * factor,
                   remove=base.remove * factor, proportional=base.proportional * factor)


# one run

@dataclass
class Outcome:
    name: str
    failures: list
    mismatches: int
    summary: str
    cycles: int
    timed: bool = False
    lock_cycles: Optional[int] = None
    first_mismatches: list = field(default_factory=list)

    @property
    def failed(self):
        return len(self.failures) + self.mismatches

    def to_json(self):
        return json.dumps(asdict(self))


class Run:
    """The host, the plant and the checks of one case, stepped once per REF rise from the logic's
    outputs after it. Rises -2 and -1 are in reset; rise 0 is the first with rst_n high."""

    def __init__(self, case):
        self.case = case
        self.ring = Ring(case.fit(), case.ratio, case.phase, case.draw)
        self.rise = -RESET_RISES
        self.outputs = None
        self.previous = {}
        self.state = self.previous_state = None
        self.states = []
        self.words = []
        self.failures = []
        self.tallies = {}
        self.mismatches = 0
        self.mismatch_notes = []
        self.notes = []
        self.access = None
        self.poll = regs.STATUS
        self.forced = None
        self.between = False
        self.script = None
        self.searched_band = None
        self.timed = False
        self.lock_cycles = None
        self.watchers = [Run._follow_divider, Run._no_wrap, Run._search_band]

    # host actions, each a generator that takes whole REF cycles

    def idle(self, cycles=1):
        for _ in range(cycles):
            yield

    def until(self, condition, most):
        """Cycles until condition() holds, or None after `most`."""
        waited = 0
        while not condition():
            if waited >= most:
                return None
            waited += 1
            yield
        return waited

    def write(self, address, data):
        self.access = (address, data, 1)
        yield

    def read(self, address):
        self.access = (address, 0, 0)
        yield
        return self.outputs["reg_read_data"]

    def force(self, error, cycles):
        """The TDC word of `error` in place of the plant's sample for the next `cycles` rises."""
        for _ in range(cycles):
            self.forced = error
            yield

    # checks

    def check(self, ok, message):
        if not ok:
            self.failures.append(message)
        return ok

    def tally(self, name, message):
        count, first = self.tallies.get(name, (0, message))
        self.tallies[name] = (count + 1, first)

    def note(self, text):
        self.notes.append(text)

    def mismatch(self, problems):
        if problems:
            self.mismatches += 1
            if len(self.mismatch_notes) < SHOWN:
                self.mismatch_notes.append(f"rise {self.rise}: " + "; ".join(problems))

    def between_edges(self, settled):
        """Outputs read between the edges, after the inputs for the next rise were driven."""
        changed = [name for name in CODE_OUTPUTS if settled[name] != self.outputs[name]]
        if changed:
            self.tally("between", f"{', '.join(changed)} changed between rises {self.rise} and {self.rise + 1}, "
                                  "before the edge")

    # always on

    def _follow_divider(self):
        if self.rise >= 0 and self.outputs["m"] is not None and self.outputs["s"] is not None:
            ratio = ratio_of(self.outputs)
            if not 12 <= ratio <= 24:
                self.tally("ratio", f"m {self.outputs['m']} and s {self.outputs['s']} divide by {ratio}")
            elif ratio != self.ring.ratio:
                self.ring.set_ratio(ratio)

    def _no_wrap(self):
        if self.previous_state in CLOSED and self.state in CLOSED and self.previous.get("word") is not None:
            before, after = self.previous["word"], self.outputs["word"]
            if abs(after - before) > WRAP_JUMP:
                self.tally("wrap", f"the DAC word jumped from {before} to {after} at rise {self.rise}, loop closed")

    def _search_band(self):
        if self.previous_state == steps.BAND_SEARCH and self.state != steps.BAND_SEARCH:
            self.searched_band = self.outputs["band"]

    # stepping

    def advance(self, outputs):
        """Inputs for the next rise from the outputs after this one, or None when the case is over."""
        outputs = dict(outputs)
        unknown = [name for name, value in outputs.items() if value is None]
        outputs["word"] = None if set(unknown) & set(CODE_OUTPUTS) else dac_word(outputs)
        self.previous, self.outputs = self.outputs or {}, outputs
        self.previous_state, self.state = self.state, outputs.get("state")
        if self.rise >= 0:
            self.states.append(self.state)
            self.words.append(outputs["word"])
        try:
            if unknown:
                raise Aborted(f"unknown {', '.join(unknown)} after rise {self.rise}")
            if self.rise > CASE_LIMIT:
                raise Aborted(f"still running after {CASE_LIMIT} cycles")
            for watcher in self.watchers:
                watcher(self)
            if self.rise == -1:
                self.script = self.case.scenario(self)
            if self.script is not None:
                next(self.script)
        except StopIteration:
            return None
        except Aborted as problem:
            self.failures.append(str(problem))
            return None

        try:
            sample = self.ring.cycle(outputs["band"], outputs["word"], outputs["p"])
        except ValueError as problem:
            self.failures.append(f"the plant cannot take the codes after rise {self.rise}: {problem}")
            return None
        q, lead = (sample["q"], sample["lead"]) if self.forced is None else TDC_WORDS[self.forced]
        address, data, write = self.access or (self.poll, 0, 0)
        self.access = self.forced = None
        self.rise += 1
        return {"q": q, "lead": lead, "count_gray": sample["count_gray"], "reg_address": address,
                "reg_write_data": data, "reg_write": write, "rst_n": int(self.rise >= 0)}

    def outcome(self):
        failures = list(self.failures)
        for name, (count, first) in self.tallies.items():
            failures.append(first if count == 1 else f"{first} (and {count - 1} more cycles)")
        return Outcome(self.case.name, failures, self.mismatches, "; ".join(self.notes), self.rise + 1, self.timed,
                       self.lock_cycles, self.mismatch_notes)


def run_python(case):
    """A case closed around the Python top alone."""
    run = Run(case)
    top = DpllLogic()
    outputs = top.clock(q=0, lead=0, count_gray=0, reg_address=regs.STATUS, reg_write_data=0, reg_write=0, rst_n=0)
    while True:
        inputs = run.advance(outputs)
        if inputs is None:
            break
        outputs = top.clock(**inputs)
    return run.outcome()


# scenario steps

def status_fields(word):
    return {"state": word & 7, "locked": word >> 4 & 1, "cal_fail": word >> 5 & 1, "cause": word >> 8 & 3,
            "attempts": word >> 12 & 3}


def wait_lock(run, since, label, limit=LOCK_LIMIT, most=MOST_CYCLES):
    """Waits for `locked` and checks it came within `limit` rises of rise `since`; the rise of
    the lock, or None. A wait from release times the case's start."""
    if since == 0 and not run.timed:
        run.timed = True
        start = True
    else:
        start = False
    waited = yield from run.until(lambda: run.outputs["locked"] or run.outputs["cal_fail"], most)
    if waited is None or not run.outputs["locked"]:
        why = "calibration failed" if waited is not None else f"no lock within {most} cycles"
        status = yield from run.read(regs.STATUS)
        fields = status_fields(status)
        run.check(False, f"{label}: {why} (state {steps.STATES[fields['state']]}, cause {fields['cause']}, "
                         f"attempts {fields['attempts']})")
        run.note(f"{label}: no lock")
        return None
    cycles = run.rise - since
    if start:
        run.lock_cycles = cycles
    run.check(cycles <= limit, f"{label}: locked {cycles} cycles ({cycles * PERIOD * 1e6:.2f} us) after "
                               f"rise {since}, over {limit}")
    run.note(f"{label} in {cycles * PERIOD * 1e6:.2f} us at band {run.outputs['band']} word {run.outputs['word']}")
    return run.rise


def hold_lock(run, label, cycles=HOLD_CYCLES):
    """Checks that lock holds for `cycles` and that STATUS reports it."""
    dropped = yield from run.until(lambda: not run.outputs["locked"], cycles)
    run.check(dropped is None, f"{label}: lock dropped {dropped} cycles after it was claimed")
    status = status_fields((yield from run.read(regs.STATUS)))
    run.check(status["state"] == steps.TRACK and status["locked"] and not status["cal_fail"],
              f"{label}: STATUS reads state {steps.STATES[status['state']]}, locked {status['locked']}, "
              f"cal_fail {status['cal_fail']} after lock")
    return dropped is None


def trimmed_gains(run):
    kp = yield from run.read(regs.KP_CODE)
    ki = yield from run.read(regs.KI_CODE)
    return kp, ki


def restarted(run, label, since):
    """Checks that the sequencer is in band search within RESTART_RISES of rise `since` and that
    the lock was dropped."""
    waited = yield from run.until(lambda: run.state == steps.BAND_SEARCH, RESTART_RISES + since - run.rise)
    run.check(waited is not None, f"{label}: not in band search {RESTART_RISES} rises after rise {since}")
    run.check(not run.outputs["locked"], f"{label}: still claims lock in band search")


# scenarios

def cold_start(run):
    case = run.case
    if case.residue is not None:
        run.watchers.append(residue_watcher(case.residue))
    yield from run.write(regs.CONTROL, case.ratio)
    run.check(ratio_of(run.outputs) == case.ratio, f"the logic divides by {ratio_of(run.outputs)}, not {case.ratio}")
    locked = yield from wait_lock(run, 0, "lock")
    if locked is None:
        return
    yield from hold_lock(run, "after lock")
    kp, ki = yield from trimmed_gains(run)
    run.note(f"Kp {kp / 16:.3f}, Ki {ki / 65536:.5f}")


def residue_watcher(residue):
    def apply(run):
        if run.previous_state == steps.BAND_SEARCH and run.state != steps.BAND_SEARCH:
            run.ring.set_residue(run.outputs["band"], residue)
    return apply


def no_reach(run):
    case = run.case
    locks = []
    run.watchers.append(lambda run: locks.append(run.rise) if run.outputs["locked"] else None)
    yield from run.write(regs.CONTROL, case.ratio)
    waited = yield from run.until(lambda: run.outputs["cal_fail"], MOST_CYCLES)
    if not run.check(waited is not None, f"no cal_fail within {MOST_CYCLES} cycles"):
        return
    run.note(f"cal_fail at rise {run.rise}")
    status = status_fields((yield from run.read(regs.STATUS)))
    run.check(status["cause"] == steps.OUT_OF_RANGE,
              f"CAL_CAUSE reads {status['cause']}, not {steps.OUT_OF_RANGE} (frequency out of range)")
    run.check(status["attempts"] == 3, f"ATTEMPTS reads {status['attempts']}, not 3")
    run.check(status["state"] == steps.PARKED, f"STATE reads {steps.STATES[status['state']]}, not PARKED")

    # parked at mid code on the band the last search found
    yield from run.idle(HOLD_CYCLES)
    outputs = run.outputs
    run.check(outputs["word"] == MID_CODE and outputs["p"] == 0 and outputs["band"] == run.searched_band,
              f"parked at band {outputs['band']} word {outputs['word']} p {outputs['p']}, not band "
              f"{run.searched_band} word {MID_CODE} p 0")
    run.check(outputs["cal_fail"] and run.state == steps.PARKED, "the park did not hold")
    run.check(not locks, f"lock claimed at rise {locks[0] if locks else None}")

    # RESTART is the way out
    write_rise = run.rise + 1
    yield from run.write(regs.CONTROL, case.ratio | regs.RESTART)
    yield from restarted(run, "restart", write_rise)
    yield from run.idle(2)
    status = status_fields((yield from run.read(regs.STATUS)))
    run.check(not status["cal_fail"] and status["attempts"] == 0 and not run.outputs["cal_fail"],
              f"after RESTART CAL_FAIL reads {status['cal_fail']} and ATTEMPTS {status['attempts']}")


def band_rescaled(run):
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    if (yield from wait_lock(run, 0, "lock")) is None:
        return
    yield from hold_lock(run, "after lock")

    band = run.outputs["band"]
    run.ring.scale(band, case.factor)
    lost = yield from run.until(lambda: not run.outputs["locked"], 512)
    if not run.check(lost is not None, f"lock held 512 cycles after band {band} was scaled by {case.factor}"):
        return
    run.note(f"lost {lost} cycles after the rescale")
    yield from restarted(run, "loss", run.rise)
    if (yield from wait_lock(run, run.rise, "relock")) is not None:
        yield from hold_lock(run, "after relock")


def ratio_written(run):
    """N changed in the state case.when names (or once locked), and the plant follows m and s."""
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    if case.when == steps.TRACK:
        if (yield from wait_lock(run, 0, "lock")) is None:
            return
        yield from hold_lock(run, "after lock")
    else:
        reached = yield from run.until(lambda: run.state == case.when, MOST_CYCLES)
        if not run.check(reached is not None, f"never in {steps.STATES[case.when]}"):
            return
        yield from run.idle(case.delay)
    write_rise = run.rise + 1
    yield from run.write(regs.CONTROL, case.new_ratio)
    run.check(ratio_of(run.outputs) == case.new_ratio,
              f"m {run.outputs['m']} and s {run.outputs['s']} after writing N {case.new_ratio}")
    yield from restarted(run, "write", write_rise)
    if (yield from wait_lock(run, write_rise, f"lock at N {case.new_ratio}")) is not None:
        yield from hold_lock(run, "after relock")


def restart_in(run):
    """RESTART written some cycles into state case.when."""
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    reached = yield from run.until(lambda: run.state == case.when, MOST_CYCLES)
    if not run.check(reached is not None, f"never in {steps.STATES[case.when]}"):
        return
    yield from run.idle(case.delay)
    write_rise = run.rise + 1
    yield from run.write(regs.CONTROL, case.ratio | regs.RESTART)
    yield from restarted(run, "restart", write_rise)
    status = status_fields((yield from run.read(regs.STATUS)))
    run.check(status["attempts"] == 0, f"ATTEMPTS reads {status['attempts']} after RESTART")
    if (yield from wait_lock(run, write_rise, "lock after restart")) is not None:
        yield from hold_lock(run, "after lock")


def trim_bypassed(run):
    """The register map's programming example: Kp = 4.0, then N = 18 with the trim bypassed."""
    yield from run.write(regs.KP, 0x40)
    yield from run.write(regs.CONTROL, 0x0112)
    if (yield from wait_lock(run, 0, "lock")) is not None:
        yield from hold_lock(run, "after lock")
    run.check(steps.TRIM not in run.states, "the trim ran although it was bypassed")


def overridden(run):
    """Band and word written and both overrides enabled during the bias wait."""
    case = run.case
    fit = run.ring.fit
    target = case.ratio * F_REF
    band = model.band_search(fitting.mid_code_hz(fit), target)
    ring = fitting.ring(fit, band)
    word = int(round(model.lock_word(ring, target)))
    yield from run.write(regs.BAND_OVERRIDE, band)
    yield from run.write(regs.WORD_OVERRIDE, word)
    yield from run.write(regs.CONTROL, case.ratio | regs.BAND_OVERRIDE_ENABLE | regs.WORD_OVERRIDE_ENABLE)
    run.check(run.state == steps.BIAS_WAIT, "the overrides were written after the bias wait")
    if (yield from wait_lock(run, 0, "lock")) is not None:
        yield from hold_lock(run, "after lock")
    searched = {steps.BAND_SEARCH, steps.FREQ_LOCK} & set(run.states)
    names = ", ".join(steps.STATES[state] for state in sorted(searched))
    run.check(not searched, f"{names} ran with both overrides on")
    run.check(run.outputs["band"] == band, f"band {run.outputs['band']}, not the override {band}")
    run.note(f"override band {band} word {word}")


def word_end(run):
    """Lock placed near one end of the integral word, then the band drifts until the word runs
    into the end, lock is lost and the loop relocks after a new band search."""
    case = run.case
    top = case.end == "top"
    start_word = WORD_HIGH - 40 if top else WORD_LOW + 40
    placed = {}

    def place(run):
        if run.previous_state == steps.BAND_SEARCH and run.state != steps.BAND_SEARCH and "band" not in placed:
            band = run.outputs["band"]
            table = fitting.oscillator_table(run.ring.fit, band, run.ring.draw)
            placed.update(band=band, residue=table[MID_CODE] / table[start_word] - 1,
                          relative=(table[start_word + 1] - table[start_word - 1]) / 2 / table[start_word])
            run.ring.set_residue(band, placed["residue"])
    run.watchers.append(place)

    yield from run.write(regs.CONTROL, case.ratio)
    if (yield from wait_lock(run, 0, "lock")) is None:
        return
    yield from hold_lock(run, "after lock")
    if not run.check(run.outputs["band"] == placed.get("band"), "the loop did not lock on the band it was placed in"):
        return

    # drift at case.rate codes a cycle: slower for the top end, faster for the bottom
    band, start = placed["band"], run.rise
    per_cycle = placed["relative"] * case.rate * (-1 if top else 1)
    extreme = run.outputs["word"]
    while run.outputs["locked"] and run.rise - start < case.most:
        run.ring.set_residue(band, (1 + placed["residue"]) * (1 + per_cycle * (run.rise - start)) - 1)
        extreme = max(extreme, run.outputs["word"]) if top else min(extreme, run.outputs["word"])
        yield
    if not run.check(not run.outputs["locked"], f"lock held through {case.most} cycles of drift, word {extreme}"):
        return
    word = run.previous["word"]
    at_end = word >= WORD_HIGH - 2 if top else word <= WORD_LOW + 2
    run.check(at_end, f"lock lost at word {word}, not at the {case.end} end")
    run.note(f"lost after {run.rise - start} cycles of drift at word {word}")
    yield from restarted(run, "loss", run.rise)
    if (yield from wait_lock(run, run.rise, "relock")) is not None:
        yield from hold_lock(run, "after relock")


def word_clamp(run):
    """Both overrides on the chosen band, rescaled so that the target lies just beyond the end of
    its integral DAC: acquire drives the integral word into its clamp, where the DAC word must
    stay at the end and never wrap (R11). WORD is polled to see the integral word itself."""
    case = run.case
    top = case.end == "top"
    fit = run.ring.fit
    target = case.ratio * F_REF
    band = model.band_search(fitting.mid_code_hz(fit), target)
    table = fitting.oscillator_table(fit, band)
    end = 1023 if top else 0
    run.ring.scale(band, target * (1 - case.beyond if top else 1 + case.beyond) / table[end])
    yield from run.write(regs.BAND_OVERRIDE, band)
    yield from run.write(regs.WORD_OVERRIDE, end - 6 if top else end + 6)
    yield from run.write(regs.CONTROL, case.ratio | regs.BAND_OVERRIDE_ENABLE | regs.WORD_OVERRIDE_ENABLE)
    entered = yield from run.until(lambda: run.state == steps.ACQUIRE, MOST_CYCLES)
    if not run.check(entered is not None, "never in acquire"):
        return

    run.poll = regs.WORD
    clamped = 0
    yield
    while run.state == steps.ACQUIRE:
        yield
        if run.outputs["reg_read_data"] == end:
            clamped += 1
            word = run.previous["word"]
            if abs(word - end) > 1:
                run.tally("clamp", f"integral word {end} but DAC word {word} at rise {run.rise - 1}")
    run.poll = regs.STATUS
    run.check(clamped > 0, f"the integral word never reached {end} in acquire")
    run.note(f"band {band}, integral word at {end} for {clamped} cycles")


def latency(run):
    """TDC word held at zero, then stepped: p must change at exactly the first rise that takes the
    new word."""
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    if (yield from wait_lock(run, 0, "lock")) is None:
        return
    yield from hold_lock(run, "after lock", 64)

    run.between = True
    yield from run.force(0, 8)
    held = run.outputs["p"]
    step_rise = run.rise + 1
    changes = []
    for _ in range(8):
        run.forced = case.error
        yield
        changes.append(run.outputs["p"])
    run.between = False
    moved = [index for index, p in enumerate(changes) if p != held]
    rises = moved[0] + 1 if moved else None
    run.check(rises == 1, f"p moved {rises} rises after the TDC word changed at rise {step_rise} "
                          f"(p {held} then {changes})")
    run.note(f"p {held} to {changes[0]} at the first rise")


def signs(run):
    """A positive e must speed the ring through both DACs and a negative one slow it. The two
    kicks follow each other, so that the phase comes back near where it was."""
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    if (yield from wait_lock(run, 0, "lock")) is None:
        return
    yield from hold_lock(run, "after lock", 64)

    band = run.outputs["band"]
    words = []
    for _ in range(16):
        yield
        words.append(run.outputs["word"])
    before = float(np.mean(words))
    for error in (case.error, -case.error):
        ps, words = [], []
        for _ in range(case.force_cycles):
            run.forced = error
            yield
            ps.append(run.outputs["p"])
            words.append(run.outputs["word"])
        after = float(np.mean(words[-8:]))
        word = int(round(before))
        proportional = run.ring.frequency(band, word, ps[-1]) - run.ring.frequency(band, word, 0)
        integral = run.ring.frequency(band, int(round(after)), 0) - run.ring.frequency(band, word, 0)
        direction = "speed" if error > 0 else "slow"
        run.check(proportional * error > 0, f"e {error}: p {signed_p(ps[-1])} does not {direction} the ring "
                                            f"({proportional / 1e6:+.2f} MHz)")
        run.check(integral * error > 0, f"e {error}: the DAC word went from {before:.2f} to {after:.2f}, which does "
                                        f"not {direction} the ring ({integral / 1e6:+.2f} MHz)")
        run.note(f"e {error:+d}: p {signed_p(ps[-1])}, word {before:.1f} to {after:.1f}")
        before = after


def trim_gains(run):
    """Realised loop gains from the trimmed Kp and Ki and the plant's own gains at the lock word."""
    case = run.case
    yield from run.write(regs.CONTROL, case.ratio)
    if (yield from wait_lock(run, 0, "lock")) is None:
        return
    yield from hold_lock(run, "after lock", 64)
    kp, ki = yield from trimmed_gains(run)
    g_p_read = (yield from run.read(regs.G_P)) / 65536
    g_i_read = (yield from run.read(regs.G_I)) / 65536

    band, word = run.outputs["band"], run.outputs["word"]
    unit = case.ratio * F_REF ** 2 * run.ring.fit.delta_s
    frequency = run.ring.frequency
    g_p = (frequency(band, word, 64 | 1) - frequency(band, word, 1)) / 2 / unit
    g_i = (frequency(band, min(word + 4, 1023), 0) - frequency(band, max(word - 4, 0), 0)) / 8 / unit
    proportional = kp / 16 * g_p
    integral = ki / 65536 * g_i * INTEGRAL_RATIO
    run.check(abs(proportional / G - 1) <= GAIN_TOLERANCE,
              f"Kp {kp / 16:.4f} times g_P {g_p:.5f} is {proportional:.4f}, {100 * (proportional / G - 1):+.1f}% "
              f"from {G}")
    run.check(abs(integral / G - 1) <= GAIN_TOLERANCE,
              f"64 Ki {ki / 65536:.6f} times g_I {g_i:.4f} is {integral:.4f}, {100 * (integral / G - 1):+.1f}% "
              f"from {G}")
    run.note(f"g_P {g_p:.5f} read {g_p_read:.5f}, g_I {g_i:.4f} read {g_i_read:.4f}, "
             f"G {100 * (proportional / G - 1):+.1f}%, 64 Ki g_I {100 * (integral / G - 1):+.1f}%")


# the list

@dataclass(frozen=True)
class Case:
    name: str
    scenario: Callable
    fit: Callable
    ratio: int
    phase: int = PHASES[0]
    draw: str = "nominal"
    residue: Optional[float] = None
    when: int = steps.TRACK
    delay: int = 0
    new_ratio: int = 0
    factor: float = 1.0
    end: str = ""
    rate: float = 0.0
    beyond: float = 0.0
    most: int = 0
    error: int = 0
    force_cycles: int = 0
    about: str = field(default="", compare=False)


def loaded(corner):
    return lambda: fitting.load(fit_path(corner))


def residue_name(residue):
    return f"{'m' if residue < 0 else 'p'}{round(abs(residue) * 1000):03d}"


def cases():
    found = []

    # cold starts
    for corner in CORNERS:
        for ratio in RATIOS:
            for residue in RESIDUES:
                for phase in PHASES:
                    found.append(Case(f"cold_{corner}_n{ratio}_r{residue_name(residue)}_ph{phase}",
                                      cold_start, loaded(corner), ratio, phase,
                                      residue=residue, about="cold start, lock within 10 us"))

    # calibration that cannot succeed, then RESTART
    found.append(Case("no_reach_tt_n24", no_reach, lambda: slowed_fit("tt", 0.5), 24,
                      about="every band at half speed: cal_fail, frequency out of range, after three attempts"))

    # loss of lock and relock, N and RESTART written in the middle of the sequence
    found.append(Case("band_slowed_tt_n24", band_rescaled, loaded("tt"), 24, factor=0.75,
                      about="band slowed by a quarter while tracking: loss, band search, relock"))
    found.append(Case("ratio_locked_tt_n24_to_18", ratio_written, loaded("tt"), 24, new_ratio=18,
                      about="N written while locked: band search and relock at the new N"))
    found.append(Case("ratio_acquire_ss_hot_n24_to_12", ratio_written, loaded("ss_hot"), 24, when=steps.ACQUIRE,
                      delay=20, new_ratio=12, about="N written during acquire"))
    found.append(Case("restart_freq_lock_tt_n18", restart_in, loaded("tt"), 18, when=steps.FREQ_LOCK, delay=100,
                      about="RESTART during frequency lock"))
    found.append(Case("restart_trim_ff_cold_n18", restart_in, loaded("ff_cold"), 18, when=steps.TRIM, delay=50,
                      about="RESTART during the trim"))
    found.append(Case("trim_bypass_tt_n18", trim_bypassed, loaded("tt"), 18,
                      about="the register map's programming example, trim bypassed with Kp 4.0"))
    found.append(Case("overrides_tt_n24", overridden, loaded("tt"), 24,
                      about="band and word overrides skip band search and frequency lock"))

    # integral word to both ends (R8, R11)
    for end in ("top", "bottom"):
        found.append(Case(f"word_{end}_tt_n24", word_end, loaded("tt"), 24, end=end, rate=1 / 96, most=12000,
                          about=f"band drift while tracking until the word's {end} end, then relock"))

    for end in ("top", "bottom"):
        found.append(Case(f"word_clamp_{end}_tt_n24", word_clamp, loaded("tt"), 24, end=end, beyond=0.0007,
                          about=f"integral word held at its {end} end in acquire, no wrap of the DAC word"))

    # trim against known gains (R5, R6)
    for g_integral, ratio in ((0.195, 12), (0.3, 18), (0.5, 24)):
        found.append(Case(f"trim_gi{round(g_integral * 1000):03d}_n{ratio}", trim_gains,
                          (lambda g=g_integral, n=ratio: shaped_fit("tt", n, g)), ratio,
                          about=f"g_P 0.0075, g_I {g_integral}: realised gains within 5%"))
    found.append(Case("trim_updown_n18", trim_gains, lambda: shaped_fit("tt", 18, 0.3, updown=0.15), 18,
                      about="proportional DAC's up and down steps 15% apart"))
    found.append(Case("trim_steps_n18", trim_gains, lambda: shaped_fit("tt", 18, 0.3, unequal=0.15), 18,
                      about="integral DAC's odd steps 15% larger than its even ones"))
    found.append(Case("trim_third_late_n15", trim_gains, lambda: shaped_fit("tt", 15, 0.3), 15, PHASES[1],
                      about="g_P 0.0075, g_I 0.3, the third integral ramp out of time: realised gains within 5%"))

    # latency (R4) and signs (R12)
    found.append(Case("latency_tt_n24", latency, loaded("tt"), 24, error=5,
                      about="one REF rise from a TDC word change to p"))
    found.append(Case("signs_tt_n24", signs, loaded("tt"), 24, error=7, force_cycles=48,
                      about="positive e speeds the ring through both DACs"))
    return found


def named(name):
    for case in cases():
        if case.name == name:
            return case
    raise KeyError(f"no logic case {name!r}")
