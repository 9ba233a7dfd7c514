#!/usr/bin/env python3
"""Behavioural closed loop with the co-simulated loop logic: 30 ps reference phase step at 6 GHz."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import loopfit, spice  # noqa: E402
from hakea.loopdeck import reference_pwl  # noqa: E402

INCLUDES = ROOT / "benches" / "behavioural"
RTL = ["rtl/loop_cosim.sv", "rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv", "rtl/loop_core.sv"]

F_REF = 250e6
PERIOD = 1 / F_REF
RATIO = 24
F0 = 6e9
DELTA = 6.5e-12
INTEGRAL_GAIN = 5e-4
PROPORTIONAL_GAIN = 30e-6
G = 0.072
WORD0 = 512
RESET_CYCLES = 2
STEP_CYCLE = 4
STEP = 30e-12
EDGE = 20e-12
VDD = 0.7

Q = [f"q{i}" for i in range(15, -1, -1)]
OUTPUTS = [f"i_u{i}" for i in range(30, -1, -1)] + [f"i_b{i}" for i in range(4, -1, -1)] + [f"p{i}" for i in range(6, -1, -1)]


def gains():
    """Kp and Ki codes from the DAC gains in TDC LSBs per reference cycle per code."""
    g_p = PROPORTIONAL_GAIN * PERIOD / DELTA
    g_i = INTEGRAL_GAIN * PERIOD / DELTA
    kp = G / g_p
    ki = (G / 64) / g_i
    return round(kp * 16), round(ki * 65536), g_p, g_i


def rising_edges(cycles, step=STEP):
    """REF rising edges, a quarter period in, with the phase step (positive: REF later) from STEP_CYCLE on."""
    edges = (np.arange(cycles + 1) + 0.25) * PERIOD
    edges[STEP_CYCLE:] += step
    return edges


def decode(ones, q0, q15, lead):
    """Error e from the TDC outputs, by the logic's rules."""
    if q0 and not q15:
        return 8 - ones
    return -8 if lead else 8


def deck(folder, vdd, cycles, step):
    edges = rising_edges(cycles, step)
    stop = edges[-1] + PERIOD / 2
    release = edges[RESET_CYCLES - 1] + PERIOD / 2
    start = edges[0] + PERIOD / 4
    logic_ports = " ".join(["ref", "rst_n", *Q, "lead", *OUTPUTS])
    dco_ports = " ".join(OUTPUTS)
    tdc_ports = " ".join(Q)
    words = " ".join(f"v({name})" for name in Q)
    return f"""* hakea-dpll behavioural loop, 6 GHz, {step * 1e12:.0f} ps reference step
.param vdd={vdd}
.include {INCLUDES / 'tdc.inc'}
.include {INCLUDES / 'dco.inc'}
.include {INCLUDES / 'logic.inc'}
.model loop_logic_cosim d_cosim simulation="ivlng" sim_args=["{folder / 'loop.vvp'}"] delay=20p

vsupply vdd 0 {{vdd}}

* REF through 50 ohm with 20 ps edges
vref ref_source 0 pwl({reference_pwl(edges, vdd)})
rref ref_source ref 50 $ source impedance
cref ref 0 4f $ clock inputs of the TDC and the logic

* reset over the first {RESET_CYCLES} rising edges, phase held until the preset codes are out
vreset rst_n 0 pwl(0 0 {release - EDGE / 2:.6e} 0 {release + EDGE / 2:.6e} {{vdd}})
vrun run 0 pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {{vdd}})

xtdc vdd 0 ref div {tdc_ports} lead tdc_behavioural delta={DELTA}
xlogic vdd 0 {logic_ports} loop_logic
xdco vdd 0 {dco_ports} run div dco_behavioural f0={F0} integral_gain={INTEGRAL_GAIN}
+ proportional_gain={PROPORTIONAL_GAIN} word0={WORD0} ratio={RATIO} fref={F_REF}

* observers
bones ones 0 v = ({' + '.join(words.split())})/{{vdd}}

.control
tran 5p {stop:.6e} 0 0.5p uic
linearize
wrdata {folder / 'loop.txt'} v(ref) v(ones) v(q0) v(q15) v(lead) v(xdco.word) v(xdco.proportional) v(xdco.advance)
echo loop_run_done
.endc
.end
"""


def analyse(path, cycles, vdd, step=STEP):
    columns = spice.wrdata(path)
    if len(columns) != 8:
        raise spice.SimulationError(f"{path} has {len(columns)} traces, not 8")
    time_axis = columns[0][0]
    ref, ones, q0, q15, lead, word, proportional, advance = (column[1] for column in columns)
    edges = rising_edges(cycles, step)
    if time_axis[-1] < edges[-1]:
        raise spice.SimulationError(f"{path} ends at {time_axis[-1]:.3e} s, before the last reference edge")
    rows = []
    for k, rise in enumerate(edges[:-1]):
        held = rise + 0.75 * PERIOD
        after = rise + 0.25 * PERIOD
        at = lambda t, trace: float(np.interp(t, time_axis, trace))
        code = round(at(held, ones))
        bits = [at(held, trace) > vdd / 2 for trace in (q0, q15, lead)]
        rows.append(dict(
            cycle=k,
            ones=code,
            error=decode(code, *bits),
            word=at(after, word),
            p=at(after, proportional),
            advance=at(rise, advance),
        ))
    return rows


def plot(rows, path, step=STEP):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = [row["cycle"] - STEP_CYCLE for row in rows]
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 5.0), sharex=True)
    axes[0].step(cycles, [row["error"] for row in rows], where="post")
    axes[0].set_ylabel("TDC error e")
    axes[1].step(cycles, [row["p"] for row in rows], where="post", color="tab:orange")
    axes[1].set_ylabel("p (signed)")
    axes[2].step(cycles, [row["word"] for row in rows], where="post", color="tab:green")
    axes[2].set_ylabel("integral DAC word")
    axes[2].set_xlabel(f"reference cycles from the {step * 1e12:.0f} ps step")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.axvline(0, color="grey", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=40, help="reference cycles")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="reference phase step in ps, positive for REF later")
    parser.add_argument("--folder", default="build/loop_behavioural", help="run folder")
    parser.add_argument("--plot", help="write the lock plot to this PNG")
    options = parser.parse_args()
    step = options.step * 1e-12

    # Every block here is behavioural, so the deck needs no corner: only the logic's supply.
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    vdd = VDD

    kp, ki, g_p, g_i = gains()
    build = subprocess.run(
        ["iverilog", "-g2012", f"-DKP={kp}", f"-DKI={ki}", f"-DINTEGRAL_PRESET={WORD0 << 16}", "-DGEAR=0",
         "-s", "loop_cosim", "-o", str(folder / "loop.vvp"), *(str(ROOT / name) for name in RTL)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {build.stderr}")

    began = time.monotonic()
    log = spice.run(deck(folder, vdd, options.cycles, step), folder, "loop_behavioural", minutes=20)
    seconds = time.monotonic() - began
    if "loop_run_done" not in log:
        raise spice.SimulationError("the control script did not finish")

    rows = analyse(folder / "loop.txt", options.cycles, vdd, step)
    print(f"# Kp {kp}/16 (g_P {g_p:.5f}), Ki {ki}/65536 (g_I {g_i:.4f}), step at cycle {STEP_CYCLE}")
    print("# cycle  ones  e  word  p  DIV lead (ps)")
    for row in rows:
        print(f"# {row['cycle']:3d} {row['ones']:3d} {row['error']:+3d} {row['word']:8.2f} {row['p']:+6.1f} {row['advance']:+8.2f}")
    settle = loopfit.settle_cycles([row["error"] for row in rows], STEP_CYCLE)
    print(f"settle_cycles = {settle}")
    print(f"run_seconds = {seconds:.1f}")
    if options.plot:
        plot(rows, options.plot, step)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
