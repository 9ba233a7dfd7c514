#!/usr/bin/env python3
"""Integral DAC bench: code steps at the carries, nominal and over mismatch draws.

The real bias (en high) drives the idac, whose output is held by a source at a fixed vring. Each
draw puts delvtrand on every device of bias and idac and runs DC operating points at the codes
below, at vring 0.35 and 0.42 V (the ring's operating range). One LSB is the nominal run's mean
step (I(1023) - I(0)) / 1023, and every draw's steps are counted in it, except in the unit-step
figures. Those take the lowest mean less three sigma and the highest mean plus three sigma over
every pair, carries included, with each draw's steps counted in that draw's own LSB, because the
loop's trim reads the gain of its own DAC; the same in the nominal LSB are printed beside them.
Each figure is the worse of the two vring levels: the larger sigma, error or highest step, the
least carry and lowest step, and the mean farthest from 1 LSB.
"""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hakea import dco, idac, spice, tdc  # noqa: E402

PAIRS = [(0, 1), (1, 2), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (255, 256), (511, 512),
         (767, 768), (991, 992), (1022, 1023)]
CODES = sorted({code for pair in PAIRS for code in pair})
VRING = (0.35, 0.42)
BITS = list(dco.integral_bits(0))


def deck(header, netlist, vdd, name):
    """DC operating points over CODES at each VRING, printing the vring current of each."""
    lines = [
        f"* idac statics {name}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Ven en_source 0 {vdd}",
        "Ren en_source en 50",
        f"Vring vring 0 {VRING[0]}",
    ]
    for bit in BITS:
        lines += [f"V{bit} s_{bit} 0 0", f"R{bit} s_{bit} {bit} 50"]
    unary = " ".join(f"i_u{k}" for k in range(dco.UNARY - 1, -1, -1))
    binary = " ".join(f"i_b{k}" for k in range(dco.BINARY - 1, -1, -1))
    lines += [
        "Xbias vdd 0 en pbias nbias bias",
        f"Xidac vdd 0 pbias {unary} {binary} vring idac",
        # 1 Gohm from every node to ground: the operating point failed at ff_cold with 1 Tohm. It
        # takes under 1 nA from vsum, about the same at every code, against a 0.7 uA LSB.
        ".options rshunt=1e9",
        # A step is under 0.05% of the output current, below what the default reltol resolves: one
        # nominal operating point at 1e-3 landed 0.6 LSB off its neighbours. At 1e-5 the carry to
        # code 32 found no operating point in one draw at ff_cold.
        ".options reltol=1e-4",
        # the beta multiplier also has a low-current state, so start from the running levels
        f".nodeset v(nbias)=0.55 v(xbias.pg)={vdd - 0.42:.4g} v(pbias)={vdd - 0.42:.4g}",
        # plain Newton failed at every code from these levels, so start with gmin stepping
        ".options noopiter",
        ".control",
    ]
    levels = {bit: 0 for bit in BITS}
    for k, vring in enumerate(VRING):
        lines.append(f"alter vring dc = {vring}")
        for code in CODES:
            for bit, level in dco.integral_bits(code).items():
                if level != levels[bit]:
                    lines.append(f"alter v{bit} dc = {level * vdd:.6g}")
                    levels[bit] = level
            lines += [
                "op",
                f"let i_{k}_{code} = i(vring)",
                f"let g_{k}_{code} = v(vdd) - v(pbias)",
                f"let h_{k}_{code} = v(vdd) - v(xidac.vsum)",
                # to a file, because ngspice's notes on stderr can split a line of the log
                f"print i_{k}_{code} g_{k}_{code} h_{k}_{code} >> {name}.values",
            ]
    lines += [f"echo statics_done = 1 >> {name}.values", ".endc"]
    return "\n".join(lines) + "\n"


def currents(text):
    """[{code: current}] per vring level from a run's printed values, the largest move of the
    mirror gate drive across codes, and [{code: vdd - vsum}] per level. A bias in its low-current
    state fails."""
    found = spice.values(text)
    spice.need(found, "statics_done")
    result, drift, headroom = [], 0.0, []
    for k in range(len(VRING)):
        names = [f"i_{k}_{code}" for code in CODES]
        gates = spice.need(found, *[f"g_{k}_{code}" for code in CODES])
        # a bias that fell to its low-current state would give every code a small current
        if min(gates) < 0.25:
            raise spice.SimulationError(f"mirror gate drive down to {min(gates):.3f} V: the bias is not running")
        drift = max(drift, max(gates) - min(gates))
        result.append(dict(zip(CODES, spice.need(found, *names))))
        headroom.append(dict(zip(CODES, spice.need(found, *[f"h_{k}_{code}" for code in CODES]))))
    return result, drift, headroom


def simulate(header, netlist_text, folder, vdd, name, sigma=None, seed=None):
    if sigma is None:
        text = netlist_text
    else:
        text, _ = tdc.with_mismatch(netlist_text, sigma, seed)
    path = Path(folder) / f"{name}.cells"
    path.write_text(text)
    output = Path(folder) / f"{name}.values"
    output.unlink(missing_ok=True)
    spice.run(deck(header, path, vdd, name), folder, name, minutes=10)
    if not output.is_file():
        raise spice.SimulationError(f"{name} wrote no {output.name}")
    return currents(output.read_text())


def main():
    spice.background()
    spice.account()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--draws", type=int, default=None, help="fewer draws for a quick look")
    options = parser.parse_args()

    header, netlist, folder = spice.environment()
    vdd = spice.parameter("vdd")
    sigma = spice.parameter("vt_sigma")
    seeds = int(spice.parameter("mismatch_seeds"))
    if options.draws is not None:
        seeds = min(seeds, options.draws)
    text = netlist.read_text()

    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        nominal, drift, headroom = simulate(header, text, folder, vdd, "idac_nominal")
        draws = [simulate(header, text, folder, vdd, f"idac_seed{seed}", sigma, seed)[0]
                 for seed in range(1, seeds + 1)]
        levels = [idac.figures(nominal[k], [draw[k] for draw in draws], PAIRS) for k in range(len(VRING))]
        own = [idac.own_statistics([draw[k] for draw in draws], PAIRS) for k in range(len(VRING))]
        gains = [idac.gain_spread(nominal[k], [draw[k] for draw in draws]) for k in range(len(VRING))]
    except (spice.SimulationError, idac.MeasurementError, tdc.MeasurementError) as problem:
        print(f"idac: {problem}", file=sys.stderr)
        return 1
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began

    print(f"idac: {seeds} draws, {seconds:.0f} s of ngspice CPU time", file=sys.stderr)
    print(f"idac: nominal mirror gate drive moves {drift * 1e3:.2f} mV across the codes", file=sys.stderr)
    for vring, ends, cells, level, own_level, gain in zip(VRING, nominal, headroom, levels, own, gains):
        found, statistics, (low_pair, error_pair, error) = level
        low, low_own_pair, high, high_own_pair = idac.unit_steps(own_level)
        print(f"idac: vring {vring} V, lsb {found['lsb_ua']:.4f} uA, code 1023 over code 0 "
              f"{ends[idac.TOP] / ends[0]:.4f}, vdd - vsum {cells[0] * 1e3:.1f} to "
              f"{cells[idac.TOP] * 1e3:.1f} mV, carry low at {low_pair}, "
              f"nominal worst step {error:+.3f} LSB at {error_pair}", file=sys.stderr)
        print(f"idac: vring {vring} V, draws' LSB {gain[0]:.3f} +- {gain[1]:.3f} of nominal; in each draw's "
              f"own LSB the steps span {low:.3f} at {low_own_pair} to {high:.3f} at {high_own_pair} "
              f"at 3 sigma", file=sys.stderr)
        for pair, (mean, spread) in statistics.items():
            own_mean, own_spread = own_level[pair]
            print(f"  {pair[0]:4d} to {pair[1]:4d}: {mean:7.3f} +- {spread:.3f} LSB, "
                  f"own LSB {own_mean:7.3f} +- {own_spread:.4f}", file=sys.stderr)
    for name, value in idac.worse(levels[0][0], levels[1][0]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
