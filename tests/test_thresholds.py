"""The model bench's bisection of the TDC's thresholds (codes -4 to +4) on a synthetic staircase,
with the probe run mocked: no ngspice."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hakea import tdc

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
SWEEP = np.arange(-30, 30.1, 2.5) * PS
LEVELS = range(4, 14)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Unequal widths around zero (the committed tt set's pattern), a TDC that is not centred, and a
# slow one whose outer levels lie outside the sweep's +-30 ps.
UNEVEN = np.array([-52.56, -45.66, -38.75, -31.85, -24.95, -17.42, -12.49, -4.98, 0.06, 10.04, 17.54,
                   22.56, 30.07, 36.97, 43.88, 50.78]) * PS + 0.37 * PS
SLOW = (np.array([-75.2, -65.2, -55.3, -45.3, -35.3, -25.3, -15.3, -5.3, 2.3, 14.9, 25.0, 35.0, 45.0,
                  55.0, 65.0, 75.0]) + np.array([0, 0, 0, 1.7, -2.1, 0.4, 0, 0, 0.8, 0, 0.3, 1.9, -1.4, 0, 0, 0])) * PS


def ones_at(thresholds, offset):
    return int(np.sum(offset >= np.asarray(thresholds)))


class Probe:
    """A stand-in for the probe runs: each wanted offset read back through a known staircase."""

    def __init__(self, thresholds, garble=None):
        self.thresholds = thresholds
        self.garble = garble
        self.rounds = []

    def __call__(self, round_, wanted):
        self.rounds.append(list(wanted))
        found = [(offset + 0.01 * PS, ones_at(self.thresholds, offset + 0.01 * PS)) for offset in wanted]
        return self.garble(round_, found) if self.garble else found


def sweep(thresholds):
    return list(SWEEP), [ones_at(thresholds, offset) for offset in SWEEP]


def delta_of(offsets, ones):
    levels = [level for level in range(5, 13) if min(ones) < level <= max(ones)]
    return tdc.step_size(offsets, ones, levels)


@pytest.mark.parametrize("true", [UNEVEN, SLOW], ids=["uneven", "slow"])
def test_bisection_recovers_each_threshold(true):
    model = bench()
    offsets, ones = sweep(true)
    probe = Probe(true)
    found, extrapolated, resolution, counts = model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)
    found = np.array(found)
    for level in LEVELS:
        assert abs(found[level - 1] - true[level - 1]) <= 0.25 * PS / 2 + 0.02 * PS
    assert resolution <= 0.25 * PS
    # the widths of codes -4 to +4 read to 0.25 ps, where the sweep's midpoints were off by up to 2.5
    widths = model.code_widths(found)
    assert sorted(widths) == list(range(-4, 5))
    for code, width in widths.items():
        assert width == pytest.approx(true[8 - code] - true[7 - code], abs=0.25 * PS)
    assert counts["rounds"] == len(probe.rounds) <= model.REFINE_ROUNDS
    assert counts["probes"] == sum(len(wanted) for wanted in probe.rounds)
    # every round is one run of sorted probes
    assert all(wanted == sorted(wanted) for wanted in probe.rounds)
    assert np.all(np.diff(found) > 0)


def test_levels_outside_the_refined_set_keep_the_sweep():
    model = bench()
    offsets, ones = sweep(UNEVEN)
    delta = delta_of(offsets, ones)
    before, _ = model.tdc_thresholds(offsets, ones, delta)
    after, extrapolated, _, _ = model.refine_thresholds(Probe(UNEVEN), offsets, ones, delta, 2.5 * PS)
    bracketed = [level for level in range(1, 17) if min(ones) < level <= max(ones)]
    for level in bracketed:
        if level not in LEVELS:
            assert after[level - 1] == before[level - 1]
    # the levels beyond both ends move by Delta a level from the nearest known one, now refined
    assert after[0] == pytest.approx(after[3] - 3 * delta)
    assert after[15] == pytest.approx(after[12] + 3 * delta)
    assert extrapolated == 6


def test_rounds_stop_by_count():
    model = bench()
    offsets, ones = sweep(UNEVEN)
    probe = Probe(UNEVEN)
    # level 4 lies outside the sweep, so one run brackets it but cannot narrow it
    with pytest.raises(tdc.MeasurementError, match="after 1 of 1 rounds.*4 ones bracketed to"):
        model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS, rounds=1)
    assert len(probe.rounds) == 1


def test_rounds_stop_by_count_when_every_probe_is_unreadable():
    model = bench()
    offsets, ones = sweep(UNEVEN)
    probe = Probe(UNEVEN, garble=lambda round_, found: [(offset, None) for offset, count in found])
    with pytest.raises(tdc.MeasurementError, match=f"after {model.REFINE_ROUNDS} of {model.REFINE_ROUNDS} rounds"):
        model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)
    assert len(probe.rounds) == model.REFINE_ROUNDS


def test_a_boundary_that_never_brackets_fails():
    # the probe reads the same count everywhere above the sweep: level 13 is never reached
    model = bench()
    offsets, ones = sweep(SLOW)
    ones = [min(count, 12) for count in ones]
    probe = Probe(SLOW, garble=lambda round_, found: [(offset, min(count, 12)) for offset, count in found])
    with pytest.raises(tdc.MeasurementError, match="13 ones not bracketed"):
        model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)
    assert len(probe.rounds) == model.REFINE_ROUNDS


@pytest.mark.parametrize("garble", [
    lambda round_, found: found[:-1],                                    # a reading missing
    lambda round_, found: found + found[-1:],                            # one too many
    lambda round_, found: [(float("nan"), count) for offset, count in found],
    lambda round_, found: [(offset, 17) for offset, count in found],    # not a ones count
    lambda round_, found: [(offset, 8.5) for offset, count in found],
    lambda round_, found: [(offset, True) for offset, count in found],
    lambda round_, found: [(offset + 5 * PS, count) for offset, count in found],  # another probe's offset
    lambda round_, found: [offset for offset, count in found],          # no count at all
    lambda round_, found: None,
], ids=["missing", "extra", "nan", "seventeen", "fraction", "bool", "moved", "bare", "none"])
def test_a_garbled_or_missing_reading_fails(garble):
    model = bench()
    offsets, ones = sweep(UNEVEN)
    with pytest.raises(tdc.MeasurementError):
        model.refine_thresholds(Probe(UNEVEN, garble), offsets, ones, delta_of(offsets, ones), 2.5 * PS)


def test_a_reading_against_the_staircase_fails():
    # a count that disagrees with the sweep's order is a garbled reading, not a bracket
    model = bench()
    offsets, ones = sweep(UNEVEN)
    probe = Probe(UNEVEN, garble=lambda round_, found: [(offset, 16 - count) for offset, count in found])
    with pytest.raises(tdc.MeasurementError, match="not monotonic"):
        model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)


def test_an_unreadable_probe_is_retried_within_the_rounds():
    # the first round's probe nearest each threshold reads between the rails
    model = bench()
    offsets, ones = sweep(UNEVEN)

    def blur(round_, found):
        if round_:
            return found
        return [(offset, None if np.min(np.abs(offset - UNEVEN)) < 0.4 * PS else count) for offset, count in found]

    probe = Probe(UNEVEN, blur)
    found, _, resolution, counts = model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)
    assert counts["unreadable"] > 0
    assert resolution <= 0.25 * PS
    for level in LEVELS:
        assert abs(found[level - 1] - UNEVEN[level - 1]) <= 0.125 * PS + 0.02 * PS


def test_a_probe_that_lands_on_a_threshold_is_not_asked_again():
    # every probe within 0.03 ps of a threshold reads no code, in every round, as a simulation
    # reads the same probe the same way; the thresholds sit where the first halving of the
    # sweep's brackets lands, so the search must step beside those probes
    model = bench()
    true = UNEVEN.copy()
    offsets, ones = sweep(true)
    for level in LEVELS:
        under = [o for o, n in zip(offsets, ones) if n < level]
        over = [o for o, n in zip(offsets, ones) if n >= level]
        if under and over:
            true[level - 1] = (max(under) + min(over)) / 2 + 0.015 * PS
    ones = [ones_at(true, offset) for offset in offsets]
    near = lambda offset: np.min(np.abs(offset - true)) < 0.03 * PS
    probe = Probe(true, garble=lambda round_, found: [(offset, None if near(offset) else count) for offset, count in found])
    found, _, resolution, counts = model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS)
    assert counts["unreadable"] >= 8
    assert resolution <= 0.25 * PS
    for level in LEVELS:
        assert abs(found[level - 1] - true[level - 1]) <= 0.125 * PS + 0.02 * PS
    asked = np.round(np.array([offset for wanted in probe.rounds for offset in wanted]) / PS, 6)
    assert len(asked) == len(set(asked))


def test_the_search_starts_from_readings_of_its_own():
    # the sweep gives the estimates and the levels outside the refined set; the start readings
    # (the sweep read again once settled) are where the brackets begin
    model = bench()
    offsets, ones = sweep(UNEVEN)
    start = offsets[:-1]
    probe = Probe(UNEVEN)
    found, _, resolution, _ = model.refine_thresholds(probe, offsets, ones, delta_of(offsets, ones), 2.5 * PS,
                                                      start, [ones_at(UNEVEN, o) for o in start])
    assert resolution <= 0.25 * PS
    for level in LEVELS:
        assert abs(found[level - 1] - UNEVEN[level - 1]) <= 0.125 * PS + 0.02 * PS


# the search's own steps

def test_split_probes_halve_while_the_runs_allow_and_stop_when_narrow():
    # 2 ps to 0.25 ps is three halvings: with three runs or more left, one probe in the middle
    assert tdc.split_probes(0.0, [-1e-12, 1e-12], [7, 8], 8, 0.25e-12, rounds_left=3) == pytest.approx([0.0])
    # with two runs left, thirds (2/9 ps); with one, eight parts
    assert tdc.split_probes(0.0, [-1e-12, 1e-12], [7, 8], 8, 0.25e-12, rounds_left=2) == pytest.approx(
        [-1e-12 / 3, 1e-12 / 3])
    assert len(tdc.split_probes(0.0, [-1e-12, 1e-12], [7, 8], 8, 0.25e-12, rounds_left=1)) == 7
    assert tdc.split_probes(0.0, [-0.1e-12, 0.1e-12], [7, 8], 8, 0.25e-12) == []


def test_split_probes_reach_past_one_sided_readings():
    # every probe below level 13, and the estimate inside them: the probes start past the last one
    later = tdc.split_probes(25e-12, [0.0, 30e-12], [8, 12], 13, 0.25e-12, spacing=2.5e-12)
    assert min(later) > 30e-12
    assert len(later) == 3
    # the estimate beyond them: probes around it
    around = tdc.split_probes(45e-12, [0.0, 30e-12], [8, 12], 13, 0.25e-12, spacing=2.5e-12)
    assert around == pytest.approx([42.5e-12, 45e-12, 47.5e-12])
    earlier = tdc.split_probes(-20e-12, [-10e-12, 0.0], [4, 8], 4, 0.25e-12, spacing=2.5e-12)
    assert max(earlier) < -10e-12


def test_refine_rejects_no_rounds():
    with pytest.raises(tdc.MeasurementError):
        tdc.refine(lambda round_, wanted: [], [0.0], [8], {8: 0.0}, 0.25e-12, 0)


# a mismatch draw: codes -1 to +1 bisected from no readings, around the nominal levels

def test_split_probes_with_no_readings_sit_around_the_estimate():
    assert tdc.split_probes(3e-12, [], [], 9, 0.25e-12, spacing=1.5e-12) == pytest.approx([1.5e-12, 3e-12, 4.5e-12])


@pytest.mark.parametrize("shift", [0.0, 4.0 * PS, -4.0 * PS], ids=["on", "late", "early"])
def test_a_draw_is_found_from_no_readings(shift):
    module = bench()
    drawn = UNEVEN + shift
    probe = Probe(drawn)
    estimates = {level: UNEVEN[level - 1] for level in module.DRAWN_LEVELS}
    brackets, used, read, unreadable = tdc.refine(probe, [], [], estimates, module.REFINE_WIDTH, module.DRAW_ROUNDS,
                                                  module.DRAW_SPACING, module.REFINE_SPREAD)
    assert sorted(brackets) == list(module.DRAWN_LEVELS) == [7, 8, 9, 10]
    for level, (below, above) in brackets.items():
        assert above - below <= module.REFINE_WIDTH
        assert below < drawn[level - 1] <= above
    assert unreadable == 0 and used <= module.DRAW_ROUNDS


# the first round is programmed from the nominal TDC's lag, and the later ones from the draw's own
@pytest.mark.parametrize("lag, found", [(1.5 * PS, True), (-1.5 * PS, True), (2.5 * PS, False)])
def test_a_draw_whose_ports_lag_its_first_programme(lag, found):
    module = bench()

    def garble(round_, readings):
        moved = lag if round_ == 0 else 0.0
        return [(offset + moved, ones_at(UNEVEN, offset + moved)) for offset, _ in readings]

    probe = Probe(UNEVEN, garble=garble)
    estimates = {level: UNEVEN[level - 1] for level in module.DRAWN_LEVELS}

    def search():
        return tdc.refine(probe, [], [], estimates, module.REFINE_WIDTH, module.DRAW_ROUNDS, module.DRAW_SPACING,
                          module.REFINE_SPREAD, module.DRAW_TOLERANCE)

    if not found:
        with pytest.raises(tdc.MeasurementError, match="port offset"):
            search()
        return
    brackets, *_ = search()
    for level, (below, above) in brackets.items():
        assert below < UNEVEN[level - 1] <= above
