#!/usr/bin/env python3
"""Bias start-up bench: the mirror gate settling from power-up within the 0.25 us bias wait.

The supply ramps from 0 to vdd in 10 ns through 1 ohm and en rises at 250 ns through 50 ohm. The
bias drives the idac at mid code (16 unary cells on), and the idac drives the ring loaded by its
bank at band 15. Band 15 is the ring's slowest setting and costs the fewest time points, and the
restorers, prescaler and pdac are left out because they do not load pbias.

pbias is taken against the local supply (drive = v(vdd) - v(pbias), the mirror's gate drive), so
the supply's own drop does not count as bias error. It is settled once it stays within 1 mV of its
final value. 1 mV moves the ring current by about 0.8%, under the 1% that frequency lock leaves
after the wait, while 0.1% of the current (about 0.12 mV) is below ngspice's voltage tolerance on a
0.7 V node.

Once en closes the filter, pbias creeps through Rf toward the core's gate with a time constant
near 1 us, longer than Rf Cf because the core's own gate node is soft. A transient that shows the
end of that creep would cost several minutes, so the final value is the DC operating point with en
high, and the transient stops at 500 ns. When the drive is still outside the band there, settle_ns
comes from a single exponential fitted to the last 200 ns of the run against that final value, and
the ring current's final value from the current's slope against the drive over the same window.

Figures: settle_ns from the supply reaching 90% of vdd, step_after_enable_mv (the signed change of
v(pbias) - v(vdd) across en's rising edge, positive toward vdd, which slows the ring), and
ring_current_error_pct (the idac cascode current over 240 to 250 ns against its final value).
The log adds the drive and the core's gate at the wait's end against their final values, and the
filter's offset (the final drive against the core's gate), which leakage into pbias sets when hot.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hakea import bias, dco, spice  # noqa: E402

RAMP = 10e-9
ENABLE = 250e-9
EDGE = 20e-12
CODE = 512
BAND = 15
STOP = 500e-9
TAIL = 200e-9
BIN = 5e-9
FINAL_WINDOW = 20e-9
CURRENT_WINDOW = 10e-9
SETTLE_BAND = 1e-3
STEP = "50p"
PROBES = ["v(vdd)", "v(pbias)", "@n.xidac.npk[ids]", "v(vring)", "v(xbias.pg)"]


def deck(header, netlist, stop, vdd):
    """Start-up transient, or with stop None the operating point with en high."""
    bits = dco.integral_bits(CODE) | dco.band_bits(BAND)
    if stop is None:
        ramp = enable = "{vdd}"
    else:
        ramp = f"pwl(0 0 {RAMP:.4g} {{vdd}})"
        enable = f"pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {{vdd}})"
    lines = [
        "* bias start-up bench" if stop else "* bias final operating point",
        f".include {header}",
        f".include {netlist}",
        "Vsupply supply 0 " + ramp,
        "Rsupply supply vdd 1",
        # code bits come from logic on the same supply, so their high level ramps with it
        "Vhigh high 0 " + ramp,
        "Ven en_source 0 " + enable,
        "Ren en_source en 50",
    ]
    for name, level in bits.items():
        lines.append(f"R{name} {'high' if level else '0'} {name} 50")
    unary = " ".join(f"i_u{k}" for k in range(dco.UNARY - 1, -1, -1))
    binary = " ".join(f"i_b{k}" for k in range(dco.BINARY - 1, -1, -1))
    lines += [
        "Xbias vdd 0 en pbias nbias bias",
        f"Xidac vdd 0 pbias {unary} {binary} vring idac",
        "Xring vring 0 n1 n2 n3 ring",
        "Xbank vdd 0 n1 n2 n3 band3 band2 band1 band0 bank",
        ".options method=trap",
    ]
    if stop is None:
        # the beta multiplier also has a low-current state, so start from the running levels
        return "\n".join(lines + [
            f".nodeset v(nbias)=0.55 v(xbias.pg)={vdd - 0.42:.4g} v(pbias)={vdd - 0.42:.4g}",
            ".save v(vdd) v(pbias) v(nbias) v(xbias.pg)",
            ".control",
            "op",
            "let final_drive = v(vdd) - v(pbias)",
            "let final_nbias = v(nbias)",
            "let final_core = v(vdd) - v(xbias.pg)",
            # to a file, because ngspice's notes on stderr can split a line of the log
            "print final_drive final_nbias final_core > bias_final.values",
            ".endc",
        ]) + "\n"
    lines += [
        f".tran 1p {stop:.6g} 0 {STEP}",
        ".control",
        "save " + " ".join(PROBES),
        "run",
        "wrdata bias_startup.txt " + " ".join(PROBES),
        "echo startup_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def binned(time, value, start, stop):
    """Window means of a waveform on a BIN grid from start to stop, with their centres."""
    edges = np.arange(start, stop - BIN / 2, BIN)
    means = [bias.window_mean(time, value, edge, min(edge + BIN, stop)) for edge in edges]
    return edges + BIN / 2, np.array(means)


def figures(columns, vdd, stop, final, final_core):
    """settle_ns, step_after_enable_mv and ring_current_error_pct from the run's waveforms and
    the final drives of pbias and the core's gate, and notes on how they were reached."""
    if len(columns) != len(PROBES):
        raise bias.MeasurementError(f"{len(columns)} vectors written, {len(PROBES)} asked")
    time = columns[0][0]
    if time[-1] < stop * 0.999:
        raise bias.MeasurementError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")
    supply, gate, cascode, _, core = (column[1] for column in columns)
    drive = supply - gate
    current = -cascode

    # settling from the supply's 90% point
    ready = time[(supply >= 0.9 * vdd)]
    if ready.size == 0:
        raise bias.MeasurementError("the supply never reached 90% of vdd")
    centres, drives = binned(time, drive, stop - TAIL, stop)
    end_drive = bias.window_mean(time, drive, stop - FINAL_WINDOW, stop)
    if abs(end_drive - final) <= SETTLE_BAND:
        settle = bias.settle_time(time, drive, final, SETTLE_BAND, ready[0])
        fitted = False
    else:
        amplitude, tau = bias.exponential_tail(centres, drives, final, centres[0], centres[-1])
        settle = centres[0] + bias.entry_time(amplitude, tau, SETTLE_BAND) - ready[0]
        fitted = True

    # en's edge and the ring current at the end of the wait
    jump = -bias.step(time, drive, ENABLE, 0.0, 2e-9, 5e-9)
    at_wait = bias.window_mean(time, current, ENABLE - CURRENT_WINDOW, ENABLE)
    drive_at_wait = bias.window_mean(time, drive, ENABLE - CURRENT_WINDOW, ENABLE)
    core_at_wait = bias.window_mean(time, supply - core, ENABLE - CURRENT_WINDOW, ENABLE)
    _, currents = binned(time, current, stop - TAIL, stop)
    end_current = bias.window_mean(time, current, stop - FINAL_WINDOW, stop)
    current_final = end_current + bias.slope(drives, currents) * (final - end_drive)
    return {
        "settle_ns": settle * 1e9,
        "step_after_enable_mv": jump * 1e3,
        "ring_current_error_pct": bias.relative_error_pct(at_wait, current_final),
    }, {
        "final drive": f"{final * 1e3:.3f} mV (at the run's end {end_drive * 1e3:.3f} mV)",
        "wait's end": f"drive {(drive_at_wait - final) * 1e3:+.3f} mV and core gate "
                      f"{(core_at_wait - final_core) * 1e3:+.3f} mV from their final values",
        "filter offset": f"{(final - final_core) * 1e3:+.3f} mV (final drive against the core's gate)",
        "ring current": f"{current_final * 1e6:.1f} uA final, {at_wait * 1e6:.1f} uA at the wait's end",
        "settling": f"from a tail fit (error {amplitude * 1e3:+.3f} mV at {centres[0] * 1e9:.0f} ns, tau {tau * 1e9:.0f} ns)"
        if fitted else "inside the run",
    }


def main():
    spice.background()
    spice.account()
    try:
        header, netlist, folder = spice.environment()
        vdd = spice.parameter("vdd")
    except spice.SimulationError as problem:
        print(f"bias: {problem}", file=sys.stderr)
        return 1
    stop = STOP

    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        output = Path(folder) / "bias_final.values"
        output.unlink(missing_ok=True)
        spice.run(deck(header, netlist, None, vdd), folder, "bias_final", minutes=5)
        if not output.is_file():
            raise spice.SimulationError(f"the operating point wrote no {output.name}")
        final, nbias, final_core = spice.need(spice.values(output.read_text()),
                                              "final_drive", "final_nbias", "final_core")
        if not 0.25 < final < vdd or nbias < 0.2:
            raise spice.SimulationError(f"the final operating point is not the running state "
                                        f"(drive {final:.3f} V, nbias {nbias:.3f} V)")
        log = spice.run(deck(header, netlist, stop, vdd), folder, "bias_startup", minutes=20)
        spice.need(spice.values(log), "startup_done")
        found, notes = figures(spice.wrdata(Path(folder) / "bias_startup.txt"), vdd, stop, final,
                               final_core)
    except (spice.SimulationError, bias.MeasurementError) as problem:
        print(f"bias: {problem}", file=sys.stderr)
        return 1
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began

    print(f"bias: {stop * 1e9:.0f} ns run, {seconds:.0f} s of ngspice CPU time", file=sys.stderr)
    for name, text in notes.items():
        print(f"bias: {name} {text}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
