#!/usr/bin/env python3
"""TDC benches: transfer and zero-code offset over mismatch draws, or the lead/lag end codes alone."""

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hakea import kitcell, spice, tdc  # noqa: E402

# The latches' operating point at REF low is their metastable one (q0 at 0.35 V in the nominal at
# ff_cold), so in some mismatch draws the search ended in NaN on every node, from the nominal's
# nodesets and without them alike (draw 28 at ff_cold). That happened as well with metal stubs in
# place of the gates held off on the taps (draw 4), and with no gate loads at all. Such a run goes
# once more with the nominal's operating point held as initial conditions: the devices' internal
# nodes are found with every net held, and the transient lets the nets go. rshunt (1 Tohm on every
# node) helps the operating point of the gates held off, whose internal nodes are held weakly.
# With the logic's clock load on ref, ff_cold runs stopped with "timestep too small" on ref or q0 while nothing
# switched, at maximum steps of 1 to 10 ps and with KLU or a larger rshunt alike; a charge
# tolerance of 1e-17 C (chgtol) ran them through.
# Steps reach 2 ps between edges and stay near 0.6 ps on them. Thresholds and port offsets
# agreed with a 1 ps limit within 0.05 ps, at 0.65 times the run time.
STEP = "2p"
EDGE = 20e-12
START = 40e-12
# REF's low phase must hold the write pulse and the amplifiers' precharge, which starts once the
# pulse has ended: at ss_hot clk began to fall about 115 ps after REF's fall and took some 50 ps,
# with the word at the outputs about 90 ps after the fall. A 240 ps low phase leaves room for the
# slow and cold crossing. With the 110 ps that served before the precharge waited for the pulse,
# the ss_hot sweep read Delta = 11.26 ps (9.43 ps with 240 ps) and no output moved before its read.
SWEEP = dict(period=360e-12, ref_high=120e-12, div_fall=120e-12)
PROBE = dict(period=360e-12, ref_high=120e-12, div_fall=120e-12)
READ_AFTER_FALL = 150e-12
# A probe within a few tenths of a picosecond of a threshold leaves its amplifier deciding late,
# so its output can still move after READ_AFTER_FALL, where the logic reads it a whole REF phase
# later. The hold latches keep their state until the next cycle's write (395 ps
# on), so a settled reading 250 ps after the fall sees the decision and still leaves the next
# write 140 ps or more away.
SETTLED_AFTER_FALL = 250e-12
SWEEP_SPAN = 30e-12
SWEEP_STEP = 2.5e-12
SLOPE_LEVELS = range(5, 13)
SLOPE_LEAST = 4
NOMINAL_HALF_STEP = 0.5e-12
DRAW_HALF_STEP = 1.5e-12
DRAW_PATTERN = (-1, 1)
EXTRA_ROUNDS = 4
DRAW_JOBS = 3
OUTPUTS = [f"q{k}" for k in range(tdc.BITS)]


def log(text):
    print(text, file=sys.stderr, flush=True)


def stimulus(offsets, period, ref_high, div_fall, start=START, read_after=READ_AFTER_FALL):
    """PWL points for REF and DIV, the REF rise times and the read times, one cycle per offset.

    DIV falls div_fall after REF rises, so its falling edge never reaches a tap before the
    amplifiers have decided, however early it rose."""
    ref, div, rises, reads = [(0.0, 0)], [(0.0, 0)], [], []
    first = start + max(0.0, max(offsets)) + EDGE
    for k, offset in enumerate(offsets):
        rise = first + k * period
        early = rise - offset
        ref += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + ref_high - EDGE / 2, 1), (rise + ref_high + EDGE / 2, 0)]
        div += [(early - EDGE / 2, 0), (early + EDGE / 2, 1), (rise + div_fall - EDGE / 2, 1), (rise + div_fall + EDGE / 2, 0)]
        rises.append(rise)
        reads.append(rise + ref_high + read_after)
    return ref, div, rises, reads, max(first + len(offsets) * period, reads[-1] + 10e-12)


def pwl(points):
    return " ".join(f"{t:.5e} {{vdd*{level}}}" for t, level in points)


def deck(header, netlist, folder, name, ref, div, stop, tmax, probes, guess=None, measures=(), card=".nodeset"):
    """A bench deck: REF through refbuf, DIV through a 2-fin and a 4-fin inverter, both from 50 ohm,
    and the logic on the outputs: its input port on q15..q0 and lead, its clock load on ref.

    guess, the node voltages of a known operating point, starts this one's search as nodesets, or
    with card=".ic" holds every node there while the operating point is found.
    The TDC has a supply source of its own, Vtdc, so that its current can be measured; `measures`
    are .meas lines for the control block."""
    outputs = " ".join(f"q{k}" for k in range(tdc.BITS - 1, -1, -1))
    vectors = " ".join(f"v({node})" for node in probes)
    nodesets = tdc.nodeset_lines(guess, card) if guess else ""
    cell = kitcell.write_cell(kitcell.LOAD_CELL, folder)
    load = "\n".join(kitcell.logic_input_lines(OUTPUTS + ["lead"], cell))
    return f"""* tdc bench {name}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
* the logic's own rail, its input ports and its clock
Vlogic vlogic 0 {{vdd}}
{load}
Cclock ref 0 {tdc.LOGIC_CLOCK_LOAD:.3g}
Vref ref_source 0 pwl({pwl(ref)})
Rref ref_source ref_in {{50*res_scale}}
Cref ref_in 0 {{20f*cap_scale}}
Xrefbuf vdd 0 ref_in ref refbuf
Vdiv div_source 0 pwl({pwl(div)})
Rdiv div_source div_in {{50*res_scale}}
Cdiv div_in 0 {{20f*cap_scale}}
Ndp1 div_mid div_in vdd vdd pmos_lvt l=20n nfin=2
Ndn1 div_mid div_in 0 0 nmos_lvt l=20n nfin=2
Ndp2 div div_mid vdd vdd pmos_lvt l=20n nfin=4
Ndn2 div div_mid 0 0 nmos_lvt l=20n nfin=4
Cdiv1 div_mid 0 {{wire_cap}}
Cdiv2 div 0 {{wire_cap}}
Vtdc vtdc 0 {{vdd}}
Xtdc vtdc 0 ref div {outputs} lead tdc
{nodesets}.options method=trap rshunt=1e12 chgtol=1e-17
.tran 1p {stop:.5e} 0 {tmax}
.save {vectors} vtdc#branch
.control
run
{chr(10).join(measures)}
wrdata {folder}/{name}.txt {vectors}
.endc
"""


OPERATING_POINT_FAILED = "operating point could not be simulated"


class Run:
    """One transient and its waveforms."""

    unreadable = 0
    counting = threading.Lock()

    def __init__(self, header, netlist, folder, name, offsets, timing, warmup=False, guess=None,
                 read_after=READ_AFTER_FALL):
        self.offsets = list(offsets)
        self.name = name
        self.first = 1 if warmup else 0
        self.ref_high = timing["ref_high"]
        ref, div, self.rises, self.reads, stop = stimulus(self.offsets, **timing, read_after=read_after)
        nodes = ["ref", "div"] + OUTPUTS + ["lead"]
        try:
            self.log = spice.run(deck(header, netlist, folder, name, ref, div, stop, STEP, nodes, guess), folder, name)
        except spice.SimulationError as problem:
            if guess is None or OPERATING_POINT_FAILED not in str(problem):
                raise
            print(f"  {name}: the operating point failed from the nodesets, so the run goes again from the "
                  "known operating point held", file=sys.stderr, flush=True)
            self.log = spice.run(deck(header, netlist, folder, name, ref, div, stop, STEP, nodes, guess, card=".ic"),
                                 folder, name)
        if guess and (missing := tdc.missing_nodesets(self.log)):
            raise spice.SimulationError(f"{name}: no node for the nodesets on {', '.join(missing[:3])}")
        columns = spice.wrdata(Path(folder) / f"{name}.txt")
        if len(columns) != len(nodes):
            raise spice.SimulationError(f"{name}: {len(columns)} vectors written, {len(nodes)} asked")
        self.time = columns[0][0]
        if self.time[-1] < stop * 0.999:
            raise spice.SimulationError(f"{name} stopped at {self.time[-1]:.4g} s of {stop:.4g} s")
        self.wave = {node: column[1] for node, column in zip(nodes, columns)}
        self.vdd = spice.parameter("vdd")

    def at(self, node, moment):
        return float(np.interp(moment, self.time, self.wave[node]))

    def port_offset(self, k):
        """REF minus DIV at the block's inputs for cycle k, from the mid-supply crossings."""
        rise, offset = self.rises[k], self.offsets[k]
        ref = tdc.crossing(self.time, self.wave["ref"], self.vdd / 2, rise - 40e-12)
        div = tdc.crossing(self.time, self.wave["div"], self.vdd / 2, rise - offset - 40e-12)
        return ref - div, ref, div

    def shift(self):
        """Mean port offset minus programmed offset, from every cycle's edges."""
        return float(np.mean([self.port_offset(k)[0] - self.offsets[k] for k in range(len(self.offsets))]))

    def code(self, k, moment=None):
        levels = [self.at(node, self.reads[k] if moment is None else moment) for node in OUTPUTS]
        return tdc.read_code(levels, self.vdd)

    def lead(self, k):
        level = self.at("lead", self.reads[k])
        if 0.2 * self.vdd < level < 0.8 * self.vdd:
            raise tdc.MeasurementError(f"lead at {level:.3f} V is not a logic level")
        return int(level > self.vdd / 2)

    def probes(self):
        """(port offsets, ones) of the cycles after the warm-up cycle, if there is one.

        A probe that lands within a fraction of a picosecond of a threshold can leave an output
        between the rails at the read time. It carries no side of the threshold, so it is left
        out and counted."""
        offsets, ones = [], []
        self.read_cycles = []
        for k in range(self.first, len(self.offsets)):
            try:
                count = self.code(k)[1]
            except tdc.MeasurementError as problem:
                with Run.counting:
                    Run.unreadable += 1
                log(f"  {self.name} cycle {k}: {problem}")
                continue
            offsets.append(self.port_offset(k)[0])
            ones.append(count)
            self.read_cycles.append(k)
        return offsets, ones

    def readings(self, read_after=None):
        """(port offset, ones) of the cycles after the warm-up cycle, if there is one, in order, with
        ones None where an output is not at a logic level (counted as in probes()).

        read_after, if given, reads each cycle that long after its REF fall in place of the run's
        own read time; a cycle whose reading would fall past the run's end is left out, so the list
        then holds the cycles from the warm-up on that the run covers."""
        found = []
        for k in range(self.first, len(self.offsets)):
            moment = None if read_after is None else self.rises[k] + self.ref_high + read_after
            if moment is not None and moment > self.time[-1]:
                break
            try:
                count = self.code(k, moment)[1]
            except tdc.MeasurementError as problem:
                with Run.counting:
                    Run.unreadable += 1
                log(f"  {self.name} cycle {k}: {problem}")
                count = None
            found.append((self.port_offset(k)[0], count))
        return found

    def valid_after_fall(self, k):
        """Last output crossing after REF's falling edge at the port, before the read."""
        fall = tdc.crossing(self.time, self.wave["ref"], self.vdd / 2, self.rises[k] + 20e-12, rising=False)
        last = fall
        window = (self.time > fall) & (self.time < self.reads[k])
        for node in OUTPUTS + ["lead"]:
            values = self.wave[node][window] - self.vdd / 2
            changes = np.nonzero(np.diff(np.sign(values)))[0]
            if changes.size:
                last = max(last, self.time[window][changes[-1] + 1])
        return last - fall


def bracket_zero(header, netlist, folder, label, estimates, shift, half_step, pattern=(-1, 1), guess=None):
    """Probe both boundaries of code zero until each is bracketed within 2 half_steps.

    The first run probes each estimate (port offsets, s) at pattern times half_step, and at most
    EXTRA_ROUNDS more runs finish the brackets. Each run's operating point starts from `guess`.
    Returns the centre, its resolution and the two boundary midpoints."""
    offsets, ones = [], []
    wanted = [estimate + step * half_step for estimate in estimates for step in pattern]
    for round_ in range(EXTRA_ROUNDS + 1):
        # The first cycle after the operating point reads differently from the cycles that
        # follow it, so every run begins with a warm-up cycle.
        program = [w - shift for w in wanted]
        run = Run(header, netlist, folder, f"{label}_probe{round_}", program[:1] + program, PROBE, warmup=True, guess=guess)
        found = run.probes()
        shift = run.shift()
        offsets += found[0]
        ones += found[1]
        log(f"  {label} round {round_}: " + ", ".join(f"{o * 1e12:.2f} ps {n}" for o, n in zip(*found)))
        wanted = []
        for level, estimate in zip((tdc.ZERO_ONES, tdc.ZERO_ONES + 1), estimates):
            wanted += tdc.next_probes(estimate, offsets, ones, level, half_step)
        if not wanted:
            break
    centre, resolution = tdc.zero_centre(offsets, ones)
    middles = [sum(tdc.boundary(offsets, ones, level)) / 2 for level in (tdc.ZERO_ONES, tdc.ZERO_ONES + 1)]
    return centre, resolution, np.array(middles)


def transfer(header, netlist, folder):
    """Coarse sweep: thresholds, Delta and the port offset of the stimulus."""
    program = list(np.arange(-SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2, SWEEP_STEP))
    run = Run(header, netlist, folder, "transfer", program[:1] + program, SWEEP, warmup=True)
    offsets, ones = run.probes()
    shift = run.shift()
    levels = [level for level in SLOPE_LEVELS if min(ones) < level <= max(ones)]
    if len(levels) < SLOPE_LEAST:
        raise tdc.MeasurementError(f"the sweep brackets only {len(levels)} thresholds near code zero")
    delta = tdc.step_size(offsets, ones, levels)
    boundaries = [tdc.boundary(offsets, ones, level) for level in (tdc.ZERO_ONES, tdc.ZERO_ONES + 1)]
    valid = max(run.valid_after_fall(k) for k in range(1, len(program) + 1))
    ends = 0
    for count, k in zip(ones, run.read_cycles):
        if count in (0, tdc.BITS) and run.lead(k) != (count == tdc.BITS):
            ends += 1
    for offset, count in zip(offsets, ones):
        log(f"  {offset * 1e12:7.2f} ps  {count:2d} ones")
    return delta, boundaries, shift, valid, ends


def read_waves(folder, name, nodes, stop):
    """(time, {node: wave}) of a run's wrdata file; a run with other vectors or one that stopped
    short raises."""
    columns = spice.wrdata(Path(folder) / f"{name}.txt")
    time_ = columns[0][0]
    if len(columns) != len(nodes) or time_[-1] < stop * 0.999:
        raise spice.SimulationError(f"{name} run incomplete")
    return time_, {node: column[1] for node, column in zip(nodes, columns)}


def lead_case(header, netlist, folder):
    """DIV 1 ns early on one REF edge and 1 ns late on the next, at the real 4 ns period."""
    period, high = 4e-9, 2e-9
    rises = [1.2e-9, 1.2e-9 + period]
    divs = [rises[0] - 1e-9, rises[1] + 1e-9]
    ref = [(0.0, 0)]
    div = [(0.0, 0)]
    for rise in rises:
        ref += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + high - EDGE / 2, 1), (rise + high + EDGE / 2, 0)]
    for edge in divs:
        div += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1), (edge + 0.67e-9 - EDGE / 2, 1), (edge + 0.67e-9 + EDGE / 2, 0)]
    reads = [rise + high + 150e-12 for rise in rises]
    stop = reads[-1] + 50e-12
    nodes = ["ref", "div"] + OUTPUTS + ["lead"]
    spice.run(deck(header, netlist, folder, "lead", ref, div, stop, STEP, nodes), folder, "lead")
    time_, wave = read_waves(folder, "lead", nodes, stop)
    vdd = spice.parameter("vdd")
    result = []
    for moment in reads:
        _, count = tdc.read_code([np.interp(moment, time_, wave[node]) for node in OUTPUTS], vdd)
        level = np.interp(moment, time_, wave["lead"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise tdc.MeasurementError(f"lead at {level:.3f} V is not a logic level")
        result.append((int(level > vdd / 2), count))
    return result


# The word from cycle to cycle at 250 MHz under the logic's load. Each end code is written over
# its opposite. Then a ladder of offsets: each late step (few ones, lead 0) follows a word of 16
# ones with lead 1, and each early step follows a word of none with lead 0, so every tap and lead
# is written 0 over 1 and 1 over 0, and a latch that keeps part of its old word reads more ones
# than a step further on, or a bubble. The ladder's 4 ps steps are finer than the least TDC step
# (5.15 ps at ff_cold), and it spans +-84 ps, so the codes just inside the range (1 and 15 ones)
# are read at every corner from ff_cold (ends near +-40 ps from the zero code) to ss_hot (near
# +-75 ps), wherever the zero code lies against the sources' offsets (about -6 ps at ff_cold).
WORD_PERIOD = 4e-9
WORD_HIGH = 2e-9
WORD_DIV_HIGH = 0.67e-9
WORD_STEP = "4p"
END_CASES = [(1e-9, 0, 1), (-20e-12, None, None), (-1e-9, 0, 0), (200e-12, tdc.BITS, 1), (0.0, None, None),
             (-200e-12, 0, 0), (20e-12, None, None)]
FULL, EMPTY = (200e-12, tdc.BITS, 1), (-200e-12, 0, 0)
LADDER = [k * 4e-12 for k in range(-21, 22)]
# the logic's flops take the word on REF's next rising edge, 2 ns after the fall that launched it
WORD_READ_BEFORE_RISE = 20e-12
LEAD_CLEAR = 30e-12


def word_program():
    """[(offset, ones due or None, lead due or None, ladder index or None)], offsets positive for
    DIV early: the end cases, then each ladder step after the opposite end word (16 ones before a
    late step or zero, none before an early one)."""
    program = [(offset, ones, lead, None) for offset, ones, lead in END_CASES]
    for index, offset in enumerate(LADDER):
        lead = None if abs(offset) < LEAD_CLEAR else int(offset > 0)
        program += [(*(EMPTY if offset > 0 else FULL), None), (offset, None, lead, index)]
    return program


def word_stimulus(offsets, start=1.2e-9):
    """REF and DIV PWL points, REF's rising edges and each cycle's read time, one cycle an offset."""
    ref, div, rises = [(0.0, 0)], [(0.0, 0)], []
    for k, offset in enumerate(offsets):
        rise = start + k * WORD_PERIOD
        early = rise - offset
        ref += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + WORD_HIGH - EDGE / 2, 1), (rise + WORD_HIGH + EDGE / 2, 0)]
        div += [(early - EDGE / 2, 0), (early + EDGE / 2, 1), (early + WORD_DIV_HIGH - EDGE / 2, 1),
                (early + WORD_DIV_HIGH + EDGE / 2, 0)]
        rises.append(rise)
    reads = [rise + WORD_PERIOD - WORD_READ_BEFORE_RISE for rise in rises]
    return ref, div, rises, reads, reads[-1] + 10e-12


def judge_words(program, words):
    """(errors, edge codes not read, lines) from each cycle's (word, ones, lead), word None where an
    output was between levels. A cycle errs when it is not at logic levels, is not a thermometer
    word, reads another end code or lead than it is due, or, on the ladder, reads more than one
    code fewer ones than a step at a smaller offset (the code only grows as DIV comes earlier)."""
    if len(words) != len(program):
        raise tdc.MeasurementError(f"{len(words)} words for {len(program)} cycles")
    errors, lines, inside, most = 0, [], set(), None
    ladder = sorted((entry[0], k) for k, entry in enumerate(program) if entry[3] is not None)
    rank = {k: position for position, (_, k) in enumerate(ladder)}
    seen = {}
    for k, ((offset, ones_due, lead_due, index), (word, ones, lead)) in enumerate(zip(program, words)):
        wrong = []
        if word is None:
            wrong.append("not at logic levels")
        else:
            if not tdc.is_thermometer(word):
                wrong.append("not a thermometer word")
            if ones_due is not None and ones != ones_due:
                wrong.append(f"{ones} ones, {ones_due} due")
            if lead_due is not None and lead != lead_due:
                wrong.append(f"lead {lead}, {lead_due} due")
            if index is not None:
                seen[rank[k]] = ones
                if 0 < ones < tdc.BITS:
                    inside.add(ones)
        errors += bool(wrong)
        lines.append(f"cycle {k:3d} offset {offset * 1e12:8.1f} ps: {word} lead {lead}" + (f"  ERROR {'; '.join(wrong)}" if wrong else ""))
    for position in range(len(ladder)):
        ones = seen.get(position)
        if ones is None:
            continue
        if most is not None and ones < most - 1:
            errors += 1
            lines.append(f"ladder {ladder[position][0] * 1e12:.1f} ps: {ones} ones after {most} at a smaller offset  ERROR order")
        most = ones if most is None else max(most, ones)
    missing = int(1 not in inside) + int(tdc.BITS - 1 not in inside)
    return errors, missing, lines


def write_margin(time_, pulse, clk, vdd, falls):
    """Least time from the write pulse falling through 10% of vdd to clk falling through 90%, after
    each REF fall: how long the retiming latches are closed before the amplifiers precharge."""
    least = None
    for fall in falls:
        ended = tdc.crossing(time_, pulse, 0.1 * vdd, fall, rising=False)
        precharge = tdc.crossing(time_, clk, 0.9 * vdd, fall, rising=False)
        margin = precharge - ended
        least = margin if least is None else min(least, margin)
    if least is None:
        raise tdc.MeasurementError("no REF fall to measure the write margin at")
    return least


def word_case(header, netlist, folder):
    """The word cycle by cycle at 250 MHz: errors, edge codes missing, the latest valid time, the
    least write-to-precharge margin and the cycle count."""
    program = word_program()
    offsets = [entry[0] for entry in program]
    ref, div, rises, reads, stop = word_stimulus(offsets)
    nodes = ["ref", "div"] + OUTPUTS + ["lead", "xtdc.pulse", "xtdc.clk"]
    # the TDC's supply current over every cycle after the first, at 250 MHz with its outputs loaded
    measure = f"meas tran tdc_supply_a avg vtdc#branch from={rises[1]:.6e} to={rises[-1]:.6e}"
    text = spice.run(deck(header, netlist, folder, "word", ref, div, stop, WORD_STEP, nodes, measures=[measure]),
                     folder, "word", minutes=60)
    (current,) = spice.need(spice.values(text), "tdc_supply_a")
    time_, wave = read_waves(folder, "word", nodes, stop)
    vdd = spice.parameter("vdd")
    words, valid, falls = [], 0.0, []
    for rise, moment in zip(rises, reads):
        try:
            word, ones = tdc.read_code([np.interp(moment, time_, wave[node]) for node in OUTPUTS], vdd)
            level = np.interp(moment, time_, wave["lead"])
            if 0.2 * vdd < level < 0.8 * vdd:
                raise tdc.MeasurementError(f"lead at {level:.3f} V")
            words.append((word, ones, int(level > vdd / 2)))
        except tdc.MeasurementError as problem:
            log(f"  read at {moment * 1e9:.3f} ns: {problem}")
            words.append((None, None, None))
        fall = tdc.crossing(time_, wave["ref"], vdd / 2, rise + 20e-12, rising=False)
        falls.append(fall)
        valid = max(valid, tdc.settled_after(time_, [wave[node] for node in OUTPUTS + ["lead"]], vdd, fall, moment) - fall)
    margin = write_margin(time_, wave["xtdc.pulse"], wave["xtdc.clk"], vdd, falls)
    errors, missing, lines = judge_words(program, words)
    for line in lines:
        log("  " + line)
    return errors, missing, valid, margin, -current * spice.parameter("vdd"), len(program)


def device_count(netlist_text):
    flat = tdc.flatten(netlist_text)
    inside, count = False, 0
    for line in flat.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tdc"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and line.startswith("N"):
            count += 1
    return count


def main():
    spice.background()
    spice.account()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, help="fewer mismatch draws, for a quick look")
    parser.add_argument("--transfer-only", action="store_true", help="nominal transfer and offset only")
    parser.add_argument("--ends", action="store_true", help="the end codes alone, DIV 1 ns early and 1 ns late")
    parser.add_argument("--word", action="store_true", help="the word cycle by cycle at 250 MHz under the logic's load")
    options = parser.parse_args()
    wall = time.time()

    header, netlist, folder = spice.environment()
    if options.word:
        errors, missing, valid, margin, power, cycles = word_case(header, netlist, folder)
        print(f"word_errors = {errors}")
        print(f"edge_codes_missing = {missing}")
        print(f"word_valid_after_ref_fall_ps = {valid * 1e12:.1f}")
        print(f"write_to_precharge_ps = {margin * 1e12:.1f}")
        print(f"tdc_power_uw = {power * 1e6:.2f}")
        print(f"word_cycles = {cycles}")
        return
    if options.ends:
        (early_lead, early_ones), (late_lead, late_ones) = lead_case(header, netlist, folder)
        print(f"early_lead = {int(early_lead == 1 and early_ones in (0, tdc.BITS))}")
        print(f"early_ones = {early_ones}")
        print(f"late_lead = {late_lead}")
        print(f"late_ones = {late_ones}")
        return

    netlist_text = netlist.read_text()
    draws = int(spice.parameter("mismatch_seeds"))
    if options.draws is not None:
        draws = min(draws, options.draws)
    sigma = spice.parameter("vt_sigma")

    print(f"devices = {device_count(netlist_text)}")
    delta, boundaries, shift, valid, ends = transfer(header, netlist, folder)
    print(f"delta_ps = {delta * 1e12:.3f}")
    print(f"q_valid_after_ref_fall_ps = {valid * 1e12:.1f}")
    print(f"lead_end_code_mismatches = {ends}")

    # Every probe run starts its operating point from the transfer run's, so a mismatch draw
    # converges in a few Newton iterations instead of some 600 of gmin stepping. Its latches may
    # start in other states, but the warm-up cycle writes them before the first probe.
    guess = tdc.initial_solution((Path(folder) / "transfer.log").read_text())
    flat_guess = {tdc.flat_node(node): volts for node, volts in guess.items()}

    estimates = np.array([sum(pair) / 2 for pair in boundaries])
    offset, resolution, nominal = bracket_zero(header, netlist, folder, "nominal", estimates, shift, NOMINAL_HALF_STEP, guess=guess)
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"offset_resolution_ps = {resolution * 1e12:.3f}")
    if options.transfer_only:
        print(f"unreadable_probes = {Run.unreadable}")
        return

    def offset_of(draw):
        text, _ = tdc.with_mismatch(netlist_text, sigma, seed=draw + 1)
        path = Path(folder) / f"draw{draw + 1}.spice"
        path.write_text(text)
        value, _, _ = bracket_zero(header, path, folder, f"draw{draw + 1}", nominal, shift, DRAW_HALF_STEP, DRAW_PATTERN, flat_guess)
        log(f"  draw {draw + 1}: {value * 1e12:.3f} ps")
        return value

    # draws, DRAW_JOBS at a time
    with ThreadPoolExecutor(DRAW_JOBS) as pool:
        results = list(pool.map(offset_of, range(draws)))
    mean, sd, worst = tdc.static_error(results)
    print(f"offset_mean_ps = {mean * 1e12:.3f}")
    print(f"offset_sigma_ps = {sd * 1e12:.3f}")
    print(f"static_error_3sigma_ps = {worst * 1e12:.3f}")
    print(f"draws = {len(results)}")
    print(f"unreadable_probes = {Run.unreadable}")
    log(f"wall {time.time() - wall:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tdc.MeasurementError) as problem:
        print(f"tdc bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
