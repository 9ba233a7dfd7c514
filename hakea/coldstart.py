"""Cold start: the loop logic's own sequence closed around the plant, from power-up to lock."""

from dataclasses import dataclass, field
from typing import Optional

from hakea import model
from hakea.logic.top import DpllLogic
from hakea.plant import PERIOD, Plant

RATIOS = (12, 18, 24)
# Frequency left after band search, as the design review's start-up cases give it
RESIDUES = (-0.136, -0.076, -0.03, -0.01, 0.01, 0.03, 0.076, 0.136)
PHASES = 16
RESET_CYCLES = 2
MOST_CYCLES = 5000

CONTROL = 0x00
BAND_SEARCH = 1


@dataclass(frozen=True)
class Start:
    """One cold start. cycles counts REF rises from the release of reset to the one at which
    `locked` is first high, or is None when it never rose within the run. A start that locked
    also keeps the band, the integral DAC's word, the loop's Kp and Ki registers and the
    integral register there, and the ring's true Hz per integral LSB and per proportional code
    at that register."""
    ratio: int
    residue: Optional[float]
    phase: int
    cycles: Optional[int]
    cal_fail: bool
    attempts: int
    band: Optional[int] = None
    word: Optional[int] = None
    kp: Optional[int] = None
    ki: Optional[int] = None
    integral: Optional[int] = None
    hz_per_code: Optional[float] = None
    hz_per_p: Optional[float] = None
    ring: Optional[model.Oscillator] = field(default=None, compare=False, repr=False)

    @property
    def microseconds(self):
        return None if self.cycles is None else self.cycles * PERIOD * 1e6


@dataclass(frozen=True)
class Sample:
    """The TDC's sample in cycle `cycle` after reset: the sequencer's state while it was taken,
    tau (REF minus the nearer DIV edge, in seconds), that edge's count and the ones read."""
    cycle: int
    state: int
    tau: float
    edge: int
    ones: int


def start_phase(index, phases=PHASES):
    """DIV's first edge against REF's for start phase `index`, spread evenly over the period."""
    if not 0 <= index < phases:
        raise ValueError(f"start phase index must be from 0 to {phases - 1}, got {index!r}")
    return ((index + 0.5) / phases - 0.5) * PERIOD


def dac_word(outputs):
    """The integral DAC's 10-bit code from its thermometer and binary registers."""
    return bin(outputs["i_u"]).count("1") * 32 + outputs["i_b"]


def cold_start(fit, ratio, residue=None, phase=0, draw="nominal", most=MOST_CYCLES, noise=None, seed=0,
               thresholds=None, trace=None):
    """Power-up to lock at ratio N. The ratio is written in the first cycle out of reset. With a
    residue, the band that band search chose is rescaled when the search ends, so that its mid
    code runs that far from N * f_ref. With noise, the plant draws it from `seed`. thresholds, a
    TDC mismatch draw's, stand in for the fit's own. A list given as `trace` gets one Sample a
    cycle from the release of reset to lock."""
    plant = Plant(fit, ratio, start_phase(phase), draw=draw, noise=noise, seed=seed, thresholds=thresholds)
    logic = DpllLogic()
    sample = {"q": 0, "lead": 0, "count_gray": 0}
    searching, attempts, cal_fail = False, 0, False
    for cycle in range(RESET_CYCLES + most):
        released = cycle - RESET_CYCLES
        write = released == 0
        outputs = logic.clock(q=sample["q"], lead=sample["lead"], count_gray=sample["count_gray"],
                              reg_address=CONTROL, reg_write_data=ratio if write else 0, reg_write=int(write),
                              rst_n=int(released >= 0))
        attempts, cal_fail = outputs["attempts"], bool(outputs["cal_fail"])
        if released >= 0 and outputs["locked"]:
            hz_per_code, hz_per_p = plant.gains(outputs["band"], outputs["integral"])
            return Start(ratio, residue, phase, released, cal_fail, attempts, outputs["band"], dac_word(outputs),
                         outputs["loop_kp"], outputs["loop_ki"], outputs["integral"], hz_per_code, hz_per_p,
                         plant.oscillator(outputs["band"]))
        if released > 0 and 4 * outputs["m"] + outputs["s"] != ratio:
            raise ValueError(f"the logic divides by {4 * outputs['m'] + outputs['s']}, not {ratio}")

        # residue once band search hands over
        if searching and outputs["state"] != BAND_SEARCH and residue is not None:
            plant.set_residue(outputs["band"], residue)
        searching = outputs["state"] == BAND_SEARCH

        sample = plant.cycle(outputs["band"], dac_word(outputs), outputs["p"])
        if trace is not None and released >= 0:
            trace.append(Sample(released, outputs["state"], sample["tau"], sample["edge"], sample["ones"]))
    return Start(ratio, residue, phase, None, cal_fail, attempts)

