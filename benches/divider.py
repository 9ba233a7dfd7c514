#!/usr/bin/env python3
"""Divider and clock buffer at speed, each behind a restore on a ring node."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import spice  # noqa: E402
from hakea.divider import (count_errors, divides_by, duty_pct, phase_spread, supply_power_mw, transient_lines,  # noqa: E402
                           transistors, transitions, window_counts, worst_offset)
from hakea.edges import crossings  # noqa: E402

CELLS = ["restore", "buffer", "prescaler", "counters"]
SWING = 0.40          # swing of the imitated ring node that drives the divider runs
SOURCE_OHMS = 500     # ring node drive, several times weaker than the ring's 512-fin stages
LOOP_TOP_GHZ = 6.0
BUFFER_GHZ = (3.0, 6.0)
LOWEST_GHZ = 3.0
HIGHEST_GHZ = 32.0
SEARCH_STEPS = 7
SETTLE_CYCLES = 10
PRESCALER_CYCLES = 36
RING_VOLTS = 0.45     # vring of the bench's own ring, which drives the buffer runs
RING_FINS = 8
RING_TRIES = 4
RING_TOLERANCE = 0.03
DIV_LOAD = "{1f*cap_scale}"        # the TDC's first delay tap and its wire
SWITCH_LOAD = "{20f*cap_scale}"    # the converter's sampling switch
CODE_OHMS = 50
CODE_EDGE = 20e-12
GUARD_CYCLES = 2      # mc must settle before the prescaler samples it
STEP = 1e-12
# The 3 GHz count takes 3 ps steps, as the oscillator bench's prescaler count does. Its settled
# edges move by less than 1.1 ps against 1 ps steps. The 6 GHz count keeps 1 ps, because the spread
# of its DIV edges, read from the same run, moved by up to 0.12 ps at 3 ps.
SLOW_COUNT_STEP = 3e-12


def ring_node(name, node, frequency, swing=SWING):
    """A ring-like node: fundamental plus a sixth of its third harmonic, 0 to swing, as two sources in series."""
    x = np.linspace(0, 2 * np.pi, 4001)
    peak = np.max(np.sin(x) + np.sin(3 * x) / 6)
    amplitude = swing / 2 / peak
    return "\n".join([
        f"V{name}a {name}_a 0 sin({swing / 2} {amplitude} {frequency})",
        f"V{name}b {name}_b {name}_a sin(0 {amplitude / 6} {3 * frequency})",
        f"R{name} {name}_b {node} {SOURCE_OHMS}",
    ])


def header():
    header_path, netlist, folder = spice.environment()
    text = [f".include {header_path}", f".include {netlist}", f".include {ROOT / 'spice/levels/divider.sp'}",
            "Vdd vdd 0 {vdd}"]
    return "\n".join(text), folder


def restore_bias():
    """Self-bias of the restore's first inverter (x and y) and the capacitance it puts on the ring node."""
    top, folder = header()
    deck = "\n".join([
        "restore bias", top,
        f"Vin in 0 dc {SWING / 2} ac 1",
        "Xr vdd 0 in out restore",
        ".save v(xr.x) v(xr.y) i(vin)",
        ".control", "op", "let bias_x = v(xr.x)", "let bias_y = v(xr.y)", "print bias_x bias_y",
        f"ac lin 1 {LOOP_TOP_GHZ}e9 {LOOP_TOP_GHZ}e9",
        f"let load_ff = abs(imag(i(vin))) / (2 * pi * {LOOP_TOP_GHZ}e9) * 1e15", "print load_ff",
        ".endc", ".end",
    ])
    log = spice.run(deck, folder, "divider_bias", minutes=5)
    found = spice.values(log)
    x, y, load = spice.need(found, "bias_x", "bias_y", "load_ff")
    return (x, y), load


def start(restores, bias):
    """Initial conditions: each restore at its bias with its input at the ring node's mean."""
    x, y = bias
    nodes = " ".join(f"v({name}.x)={x:.5f} v({name}.y)={y:.5f} v({node})={SWING / 2}" for name, node in restores)
    return f".ic v(node)={SWING / 2} {nodes}"


def transient(stop, vectors, path, step=STEP):
    # We skip the operating point: with the clock at mid-rail the TSPC loops failed to converge at
    # some corners. Each run starts from the restore's own bias instead (start() above).
    return transient_lines(step, stop, vectors, path)


def columns(path, count):
    found = spice.wrdata(path)
    if len(found) != count:
        raise spice.SimulationError(f"{path} holds {len(found)} vectors, {count} expected")
    return found


# prescaler alone, each modulus on its own chain, loaded by a counters instance

def prescaler_run(frequency, bias, name, cycles=PRESCALER_CYCLES, step=STEP):
    """Whether both moduli divide right, and how many of the two loading counters instances (M = 3) miscount."""
    top, folder = header()
    stop = cycles / frequency
    lines = ["prescaler at speed", top, ring_node("ring", "node", frequency)]
    for modulus in (4, 5):
        level = "{vdd}" if modulus == 5 else "0"
        lines += [
            f"Rn{modulus} node in{modulus} 1",
            f"Xr{modulus} vdd 0 in{modulus} clk{modulus} restore",
            f"Vmc{modulus} mcs{modulus} 0 {level}",
            f"Rmc{modulus} mcs{modulus} mc{modulus} {CODE_OHMS}",
            f"Xp{modulus} vdd 0 clk{modulus} mc{modulus} out{modulus} prescaler",
            f"Xc{modulus} vdd 0 out{modulus} 0 vdd vdd 0 0 spare{modulus} div{modulus} counters",
            f"Cd{modulus} div{modulus} 0 {DIV_LOAD}",
        ]
    lines.append(start([("xr4", "in4"), ("xr5", "in5")], bias))
    path = folder / f"{name}.txt"
    lines += transient(stop, ["v(clk4)", "v(out4)", "v(div4)", "v(clk5)", "v(out5)", "v(div5)"], path, step)
    spice.run("\n".join(lines), folder, name, minutes=10)
    data = columns(path, 6)
    vdd = spice.parameter("vdd")
    good, miscounts = True, 0
    for modulus, (clock, output, div) in zip((4, 5), (data[0:3], data[3:6])):
        clock_edges = crossings(*clock, vdd / 2, 0.2 * vdd, "rising")
        output_edges = crossings(*output, vdd / 2, 0.2 * vdd, "rising")
        output_edges = output_edges[output_edges > SETTLE_CYCLES / frequency]
        good &= divides_by(clock_edges, output_edges, modulus)
        div_edges = crossings(*div, vdd / 2, 0.2 * vdd, "rising")
        div_edges = div_edges[div_edges > SETTLE_CYCLES / frequency]
        miscounts += 0 if divides_by(clock_edges, div_edges, 3 * modulus, least=2) else 1
    return good, miscounts


def prescaler_max_ghz(bias):
    """Highest input frequency with both moduli right, by bisection above the ring's lowest frequency.

    Also gives the number of counters instances (0 to 2) that miscount at the lowest frequency, where
    their dynamic nodes hold longest.
    """
    good, slow_errors = prescaler_run(LOWEST_GHZ * 1e9, bias, "divider_prescaler_low", PRESCALER_CYCLES + 24,
                                      SLOW_COUNT_STEP)
    if not good:
        return 0.0, slow_errors
    low, high = LOWEST_GHZ, HIGHEST_GHZ
    if prescaler_run(high * 1e9, bias, "divider_prescaler_top")[0]:
        return high, slow_errors
    for step in range(SEARCH_STEPS):
        middle = round((low + high) / 2, 3)
        if prescaler_run(middle * 1e9, bias, f"divider_prescaler_{step}")[0]:
            low = middle
        else:
            high = middle
    return low, slow_errors


# every N from 12 to 24 at the loop's top frequency, codes stepped in one run

def schedule(frequency):
    ratios = list(range(12, 25))
    period = 1 / frequency
    windows, time, previous = [], 0.0, None
    for ratio in ratios:
        length = (ratio + 36 if previous is None else previous + ratio + 5 + GUARD_CYCLES) * period
        windows.append((time, time + length))
        time += length
        previous = ratio
    return ratios, windows


def code_sources(ratios, windows):
    """PWL sources for m2..m0 and s1..s0, each changing at its window's start through CODE_OHMS."""
    vdd = spice.parameter("vdd")
    lines = []
    for bit, name in ((2, "m2"), (1, "m1"), (0, "m0"), (5, "s1"), (4, "s0")):
        points = []
        for ratio, (begin, _) in zip(ratios, windows):
            word = (ratio // 4) | ((ratio % 4) << 4)
            level = vdd * ((word >> bit) & 1)
            if points and points[-1][1] != level:
                points.append((begin, points[-1][1]))
                points.append((begin + CODE_EDGE, level))
            elif not points:
                points.append((0.0, level))
        text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"V{name} {name}_s 0 pwl({text})")
        lines.append(f"R{name} {name}_s {name} {CODE_OHMS}")
    return lines


def divide(frequency, bias, ratios, windows):
    """Restore and divider on their own supply, the codes stepping through `ratios`."""
    top, folder = header()
    name = f"divider_{frequency / 1e9:g}ghz"
    lines = [f"divider at {frequency / 1e9:g} GHz", top, ring_node("ring", "node", frequency)]
    lines += code_sources(ratios, windows)
    lines += ["Vddd vddd 0 {vdd}", "Rnd node ind 1", "Xrd vddd 0 ind clk restore",
              "Xd vddd 0 clk m2 m1 m0 s1 s0 div divider", f"Cdiv div 0 {DIV_LOAD}",
              start([("xrd", "ind")], bias)]
    path = folder / f"{name}.txt"
    lines += transient(windows[-1][1], ["v(clk)", "v(div)", "i(vddd)"], path)
    spice.run("\n".join(lines), folder, name, minutes=12)
    return columns(path, 3)


# buffer into the switch, driven from a small ring of the same kind as the oscillator

def ring_buffer_run(capacitance, bias, name, cycles, frequency):
    """A three-stage ring on vring with a restore on each node; node 1's restore drives the buffer."""
    top, folder = header()
    x, y = bias
    lines = [f"buffer from a ring, {capacitance * 1e15:.3f} fF a node", top,
             f"Vring vring_s 0 {RING_VOLTS}", "Rring vring_s vring 100", "Cring vring 0 200f", "Vddb vddb 0 {vdd}"]
    for k in (1, 2, 3):
        following = k % 3 + 1
        lines += [f"Np{k} n{following} n{k} vring vring pmos_lvt l=20n nfin={RING_FINS}",
                  f"Nn{k} n{following} n{k} 0 0 nmos_lvt l=20n nfin={RING_FINS}",
                  f"Cn{k} n{k} 0 {capacitance:.4e}"]
    lines += ["Xr1 vddb 0 n1 rb restore", "Xr2 vdd 0 n2 d2 restore", "Xr3 vdd 0 n3 d3 restore",
              "Xb vddb 0 rb sw buffer", f"Csw sw 0 {SWITCH_LOAD}"]
    # Each coupling capacitor starts with its running charge (node mean about vring/2), so x
    # starts offset by the node's own start value and needs no slow recovery through R1.
    nodes = {1: 0.0, 2: RING_VOLTS, 3: RING_VOLTS / 2}
    restores = " ".join(f"v(n{k})={nodes[k]} v(xr{k}.x)={x + nodes[k] - RING_VOLTS / 2:.5f} v(xr{k}.y)={y:.5f}"
                        for k in (1, 2, 3))
    lines.append(f".ic v(vring)={RING_VOLTS} {restores}")
    path = folder / f"{name}.txt"
    lines += transient(cycles / frequency, ["v(rb)", "v(sw)", "i(vddb)"], path)
    spice.run("\n".join(lines), folder, name, minutes=5)
    return columns(path, 3)


def ring_buffer(frequency, bias):
    """Buffer waveform and supply current with the ring tuned to `frequency` by its node capacitance."""
    vdd = spice.parameter("vdd")
    capacitance, parasitic = 2.5e-15 * 6e9 / frequency, 1e-15
    for attempt in range(RING_TRIES):
        name = f"divider_buffer_{frequency / 1e9:g}ghz_{attempt}"
        data = ring_buffer_run(capacitance, bias, name, 30, frequency)
        time, value = data[1]
        edges = crossings(time, value, vdd / 2, 0.2 * vdd, "rising")
        edges = edges[edges > 10 / frequency]
        if edges.size < 4:
            raise spice.SimulationError(f"{name}: the bench ring gave {edges.size} buffer edges")
        found = 1 / np.median(np.diff(edges))
        if abs(found / frequency - 1) <= RING_TOLERANCE:
            return data, found
        capacitance = (capacitance + parasitic) * found / frequency - parasitic
    raise spice.SimulationError(f"the bench ring did not settle within {RING_TOLERANCE:.0%} of {frequency / 1e9:g} GHz "
                                f"in {RING_TRIES} runs (last {found / 1e9:.3f} GHz)")


def buffer_figures(data, frequency):
    vdd = spice.parameter("vdd")
    time, value = data
    settled = max(10 / frequency, 3e-9)
    duty = duty_pct(time, value, vdd / 2, 0.2 * vdd, settled)
    rise = transitions(time, value, 0.2 * vdd, 0.8 * vdd, "rising", settled)
    fall = transitions(time, value, 0.2 * vdd, 0.8 * vdd, "falling", settled)
    return duty, max(rise.max(), fall.max())


def count_figures(clock, div, ratios, windows):
    vdd = spice.parameter("vdd")
    clock_edges = crossings(*clock, vdd / 2, 0.2 * vdd, "rising")
    div_edges = crossings(*div, vdd / 2, 0.2 * vdd, "rising")
    counts = window_counts(clock_edges, div_edges, windows, GUARD_CYCLES / (LOOP_TOP_GHZ * 1e9))
    errors = count_errors(ratios, counts)
    settled = div_edges[div_edges > windows[0][0] + 36 / LOOP_TOP_GHZ / 1e9]
    return errors, counts, phase_spread(settled, clock_edges)


def main():
    spice.background()
    spice.account()
    argparse.ArgumentParser(description=__doc__).parse_args()
    spice.environment()

    bias, load = restore_bias()
    top = LOOP_TOP_GHZ * 1e9
    ratios, windows = schedule(top)
    duties, edges = [], []
    for target in BUFFER_GHZ:
        (_, buffer_wave, buffer_supply), frequency = ring_buffer(target * 1e9, bias)
        duty, edge = buffer_figures(buffer_wave, frequency)
        print(f"# buffer at {frequency / 1e9:.3f} GHz: duty {duty:.2f}%, edge {edge * 1e12:.2f} ps", file=sys.stderr)
        duties.append(duty)
        edges.append(edge)
        if target == LOOP_TOP_GHZ:
            buffer_power = supply_power_mw(*buffer_supply, spice.parameter("vdd"), 3e-9)
    clock, div, divider_supply = divide(top, bias, ratios, windows)
    errors, counts, spread = count_figures(clock, div, ratios, windows)
    divider_power = supply_power_mw(*divider_supply, spice.parameter("vdd"), windows[0][1])
    fastest, slow_errors = prescaler_max_ghz(bias)

    _, netlist, _ = spice.environment()
    for ratio, count in zip(ratios, counts):
        print(f"# N = {ratio}: {count if count is not None else 'no'} input cycles between div edges", file=sys.stderr)
    print(f"prescaler_max_ghz = {fastest:.3f}")
    print(f"count_errors = {errors}")
    print(f"count_errors_3ghz = {slow_errors}")
    print(f"buffer_duty_error_pct = {worst_offset(duties, 50.0):.3f}")
    print(f"buffer_edge_ps = {max(edges) * 1e12:.2f}")
    print(f"div_edge_spread_ps = {spread * 1e12:.3f}")
    print(f"restore_load_ff = {load:.3f}")
    print(f"buffer_power_mw = {buffer_power:.3f}")
    print(f"divider_power_mw = {divider_power:.3f}")
    print(f"divider_devices = {transistors(Path(netlist).read_text(), {'prescaler', 'counters'})}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
