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

from hakea import spice, tdc  # noqa: E402

# rshunt (1 Tohm on every node) lets the operating point converge with the gate-load devices,
# whose internal nodes left the matrix singular in one ff_cold mismatch draw.
# Steps reach 2 ps between edges and stay near 0.6 ps on them. Thresholds and port offsets
# agreed with a 1 ps limit within 0.05 ps, at 0.65 times the run time.
STEP = "2p"
EDGE = 20e-12
START = 40e-12
SWEEP = dict(period=230e-12, ref_high=120e-12, div_fall=120e-12)
PROBE = dict(period=230e-12, ref_high=120e-12, div_fall=120e-12)
READ_AFTER_FALL = 95e-12
# A probe within a few tenths of a picosecond of a threshold leaves its amplifier deciding late,
# and at ss_hot its output was still moving 95 ps after REF's fall, where the logic reads it a
# whole REF phase later. The hold latches keep their state until the next cycle's REF fall (230 ps
# on), so a settled reading 180 ps after the fall sees the decision and still leaves the next
# write 50 ps or more away.
SETTLED_AFTER_FALL = 180e-12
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


def deck(header, netlist, folder, name, ref, div, stop, tmax, probes, guess=None):
    """A bench deck: REF through refbuf, DIV through a 2-fin and a 4-fin inverter, both from 50 ohm.

    guess, the node voltages of a known operating point, starts this one's search as nodesets."""
    outputs = " ".join(f"q{k}" for k in range(tdc.BITS - 1, -1, -1))
    vectors = " ".join(f"v({node})" for node in probes)
    nodesets = tdc.nodeset_lines(guess) if guess else ""
    return f"""* tdc bench {name}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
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
Xtdc vdd 0 ref div {outputs} lead tdc
{nodesets}.options method=trap rshunt=1e12
.tran 1p {stop:.5e} 0 {tmax}
.save {vectors}
.control
run
wrdata {folder}/{name}.txt {vectors}
.endc
"""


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
        self.log = spice.run(deck(header, netlist, folder, name, ref, div, stop, STEP, nodes, guess), folder, name)
        if missing := tdc.missing_nodesets(self.log):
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
    columns = spice.wrdata(Path(folder) / "lead.txt")
    time_ = columns[0][0]
    if len(columns) != len(nodes) or time_[-1] < stop * 0.999:
        raise spice.SimulationError("lead run incomplete")
    wave = {node: column[1] for node, column in zip(nodes, columns)}
    vdd = spice.parameter("vdd")
    result = []
    for moment in reads:
        _, count = tdc.read_code([np.interp(moment, time_, wave[node]) for node in OUTPUTS], vdd)
        level = np.interp(moment, time_, wave["lead"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise tdc.MeasurementError(f"lead at {level:.3f} V is not a logic level")
        result.append((int(level > vdd / 2), count))
    return result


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
    options = parser.parse_args()
    wall = time.time()

    header, netlist, folder = spice.environment()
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
