"""Decks of the whole loop on transistors: open-loop ramps and the closed loop with co-simulated logic."""

import re
import subprocess
from pathlib import Path

import numpy as np

from hakea import dco, kitcell, spice, tdc
from hakea import edges as edge_tools

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / "levels" / name for name in ("dco.sp", "divider.sp", "dpll.sp")]
LOGIC = ROOT / "benches" / "behavioural" / "logic.inc"
RTL = ["rtl/loop_cosim.sv", "rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv", "rtl/loop_core.sv"]

F_REF = 250e6
PERIOD = 1 / F_REF
RATIO = 24
M_CODE, S_CODE = 6, 0
EDGE = 20e-12
DRIVE_EDGE = 15e-12

Q = [f"q{i}" for i in range(15, -1, -1)]
INTEGRAL = [f"i_u{k}" for k in range(30, -1, -1)] + [f"i_b{k}" for k in range(4, -1, -1)]
PROPORTIONAL = [f"p{k}" for k in range(6, -1, -1)]
OUTPUTS = INTEGRAL + PROPORTIONAL
PROBES = ["ref_in", "ref", "div", "out", "ones", "q0", "q15", "lead", "word", "signed_p", "vdd", "xdpll.xdco.pbias"]

# The bias core has a low-current state and the ring a balanced one, so the operating point
# starts from the running levels.
NODESET = ".nodeset v(xdpll.xdco.nbias)=0.55 v(xdpll.xdco.xbias.pg)=0.28 v(xdpll.xdco.pbias)=0.28 v(xdpll.xdco.vring)=0.38 v(xdpll.xdco.xidac.pc)=0.23"
# The ring's nodes are held for the operating point, at 0 V or at the level they run at. The
# off band capacitors' lower plates are held near ground by their keepers, so each capacitor
# starts with the charge it runs with when its node is held at that node's running mean. Held
# at 0 V, those plates started over 0.1 V above their running level. The nodes are held SKEW
# apart so that the ring leaves its balanced state at once.
RING = ["xdpll.xdco.n1", "xdpll.xdco.n2", "xdpll.xdco.n3"]
SKEW = 0.02


def reference_pwl(edges, vdd):
    """REF at the pad: 20 ps edges, high for half a period from each rising edge."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.7e} {v:.4g}" for t, v in points)


def code_pwl(changes, vdd):
    """A logic level held between changes [(time, 0 or 1), ...], each change a 15 ps ramp."""
    time, level = changes[0]
    if time != 0:
        raise ValueError("a code waveform starts at time 0")
    points = [f"0 {level * vdd:.4g}"]
    for time, new in changes[1:]:
        if new != level:
            points += [f"{time:.7e} {level * vdd:.4g}", f"{time + DRIVE_EDGE:.7e} {new * vdd:.4g}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def supply_and_reference(ref_edges, vdd, current=None, source="{vdd}"):
    """The loop's supply network, and REF through 50 ohm."""
    return [
        "",
        *dco.supply_network(source=source, current=current),
        "",
        "* REF through 50 ohm",
        f"Vref ref_source 0 pwl({reference_pwl(ref_edges, vdd)})",
        "Rref ref_source ref_in 50",
    ]


def control(data, probes):
    """Keep and write the probes and the supply current alone, and say that the run got to its end."""
    vectors = " ".join(f"v({name})" for name in probes) + " i(Vsupply)"
    return [
        f".save {vectors}",
        ".control",
        "run",
        f"wrdata {data} {vectors}",
        "rusage everything",
        "echo loop_run_done = 1",
        ".endc",
        ".end",
    ]


def compile_logic(folder, kp_code, ki_code, preset, gear=0):
    """Icarus build of the loop logic with its gains and integral preset (codes, with a fraction), for d_cosim."""
    output = Path(folder) / "loop.vvp"
    word = round(preset * 2 ** 16)
    if not 0 <= word < 1 << 26:
        raise spice.SimulationError(f"integral preset {preset!r} is outside the 26-bit word")
    argv = ["iverilog", "-g2012", f"-DKP={kp_code}", f"-DKI={ki_code}", f"-DINTEGRAL_PRESET={word}",
            f"-DGEAR={gear}", "-s", "loop_cosim", "-o", str(output), *(str(ROOT / name) for name in RTL)]
    done = subprocess.run(argv, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return output


def deck(title, *, vdd, band, ref_edges, stop, initial, integral=None, proportional=None, logic=None,
         reset_release=None, probes=PROBES, max_step=1e-12, data="loop.txt", top=None, supply="{vdd}"):
    """The dpll on transistors with its supply network, REF source and either fixed codes or the logic.

    integral and proportional are [(time, code), ...] for open-loop runs; with `logic` (a compiled
    .vvp beside the deck) the co-simulated loop logic drives both DACs from reset_release on.
    `initial` holds the node voltages and supply current that the run starts from (see
    operating_point); with None the deck computes its own operating point instead. `supply` is
    the supply source's level.
    """
    header, netlist, folder = spice.environment()
    band_levels = dco.band_bits(band)
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {path}" for path in (top or LEVELS)),
        *supply_and_reference(ref_edges, vdd, initial["current"] if initial else 0.0, supply),
        "",
        "* static settings: band, N = 24, bias enabled",
        *(f"R{name} {'vdd' if level else '0'} {name} 1" for name, level in band_levels.items()),
        f"Rm2 {'vdd' if M_CODE & 4 else '0'} m2 1",
        f"Rm1 {'vdd' if M_CODE & 2 else '0'} m1 1",
        f"Rm0 {'vdd' if M_CODE & 1 else '0'} m0 1",
        f"Rs1 {'vdd' if S_CODE & 2 else '0'} s1 1",
        f"Rs0 {'vdd' if S_CODE & 1 else '0'} s0 1",
        "Ren vdd en 1",
        "",
        "Xdpll vdd 0 ref_in en band3 band2 band1 band0 m2 m1 m0 s1 s0 " + " ".join(OUTPUTS),
        "+ ref div " + " ".join(Q) + " lead out dpll",
        "Cswitch out 0 {20f*cap_scale}",
        "",
        *logic_load(folder),
        "",
    ]
    if logic is None:
        lines.append("* DAC codes from sources with 15 ps edges, standing for the logic's output cells")
        levels = {name: [] for name in OUTPUTS}
        for time, code in integral:
            for name, level in dco.integral_bits(int(code)).items():
                levels[name].append((time, level))
        for time, code in proportional:
            for name, level in dco.proportional_bits(int(code)).items():
                levels[name].append((time, level))
        for name in OUTPUTS:
            lines.append(f"V{name} {name} 0 {code_pwl(levels[name], vdd)}")
    else:
        lines += [
            "* loop logic, co-simulated; reset until the aligned reference",
            f".include {LOGIC}",
            f'.model loop_logic_cosim d_cosim simulation="ivlng" sim_args=["./{Path(logic).name}"] delay=20p',
            f"Vreset rst_n 0 pwl(0 0 {reset_release - EDGE / 2:.7e} 0 {reset_release + EDGE / 2:.7e} {{vdd}})",
            "Xlogic vdd 0 ref rst_n " + " ".join(Q) + " lead " + " ".join(OUTPUTS) + " loop_logic",
        ]
    unary = " + ".join(f"v({name})" for name in INTEGRAL[:31])
    binary = " + ".join(f"{1 << k}*v(i_b{k})" for k in range(5))
    magnitude = " + ".join(f"{1 << k}*v(p{k})" for k in range(6))
    lines += [
        "",
        "* observers",
        "Bones ones 0 v = (" + " + ".join(f"v({name})" for name in Q) + ")/{vdd}",
        f"Bword word 0 v = (32*({unary}) + {binary})/{{vdd}}",
        f"Bsigned signed_p 0 v = (1 - 2*v(p6)/{{vdd}})*({magnitude})/{{vdd}}",
        "",
        *start_lines(initial, vdd),
        SHUNT,
        f".tran 1p {stop:.7e} 0 {max_step:.3g}" + (" uic" if initial else ""),
        *control(data, probes),
    ]
    return "\n".join(lines) + "\n"


# With the TDC's off gate loads, the tt operating point at rest stopped on "timestep too small"
# at the supply network's node until 1 Tohm was put from every node to ground, as in the TDC bench.
SHUNT = ".options rshunt=1e12"


def logic_load(folder):
    """The logic's input ports on the TDC's word and lead, on the logic's own rail, and its clock
    load on ref. The co-simulated logic reads through bridges that load nothing, so these stand
    for the routed logic's input buffers and clock tree."""
    cell = kitcell.write_cell(kitcell.LOAD_CELL, folder)
    return [
        "* the logic's input ports and clock load, on its own rail",
        "Vlogic vlogic 0 {vdd}",
        *kitcell.logic_input_lines(Q + ["lead"], cell),
        f"Cclock ref 0 {tdc.LOGIC_CLOCK_LOAD:.3g}",
    ]


def start_lines(initial, vdd):
    if initial is None:
        return [NODESET]
    voltages = dict(initial["nodes"])
    lines, row = [], []
    for node, level in voltages.items():
        row.append(f"v({node})={level:.6g}")
        if len(row) == 8:
            lines.append(".ic " + " ".join(row))
            row = []
    if row:
        lines.append(".ic " + " ".join(row))
    return lines


PBIAS = "xdpll.xdco.pbias"
FILTER = ["xdpll.xdco.pbias", "xdpll.xdco.xbias.pf"]


def operating_point(folder, band, word, vdd, level=None, excess=0.0, injection=0.0):
    """Node voltages and supply current of the loop at rest, for transient runs that start from them.

    The ring's nodes are held at 0 V, or with `level` (their running mean) at level - SKEW,
    level and level + SKEW.

    `excess` is the running supply current above this point's own (A). The point is then solved
    with the supply source moved by that current's drop across the supply network, so that the on-chip
    supply, and pbias on its 100 pF filter, sit at their running levels. The returned current
    includes the excess and the supply's own nodes are put back at the source's level, so a run
    started from the point finds its supply network settled as well.

    `injection` is how far vdd - pbias falls as a run starts from the point (V). pbias and the
    filter's other node then start that much lower, so that the start leaves the filter at its
    settled level and not that far off it for the filter's 0.5 us.

    ngspice finds no operating point with the divider in place, because its TSPC loops have no
    stable state with the clock at mid-rail. So the point is found without the divider, DIV held
    low, and the divider's own nodes start at 0 V in the runs, where they settle within a few
    prescaler cycles.
    """
    if level is not None and not 2 * SKEW < level < vdd - 2 * SKEW:
        raise ValueError(f"the ring's running level {level!r} V is outside the supply")
    drop = dco.SUPPLY_OHMS * float(excess)
    if not abs(drop) < 0.05 * vdd:
        raise ValueError(f"a running current {excess!r} A above the operating point's is not a loop's")
    if not abs(float(injection)) < 1e-3:
        raise ValueError(f"a start that moves pbias by {injection!r} V is not the loop's")
    folder = Path(folder)
    top_level = (ROOT / "spice" / "levels" / "dpll.sp").read_text()
    cut = top_level.replace("\nXdivider ", "\n* Xdivider ").replace("\n.ends dpll", "\nRdiv div vss 1meg\n.ends dpll")
    if cut == top_level or "* Xdivider" not in cut:
        raise spice.SimulationError("the dpll level has no Xdivider line to leave out")
    (folder / "dpll_at_rest.sp").write_text(cut)
    top = [LEVELS[0], LEVELS[1], folder / "dpll_at_rest.sp"]
    text = deck("dpll at rest, divider left out", vdd=vdd, band=band, ref_edges=[1e-9], stop=1e-12, initial=None,
                integral=[(0, word)], proportional=[(0, 0)], top=top, supply=f"{vdd - drop:.7g}" if drop else "{vdd}")
    # The transient's .save goes with everything else from .tran on. Under a .save, print all
    # prints the saved vectors alone, and the rest state needs every node.
    control = text.index(".tran")
    levels = [0.0] * 3 if level is None else [level - SKEW, level, level + SKEW]
    holds = "".join(f"Vhold{k} {node} 0 {held:.4f}\n" for k, (node, held) in enumerate(zip(RING, levels)))
    text = text[:control] + holds + ".control\nop\nprint all\necho op_done = 1\n.endc\n.end\n"
    log = spice.run(text, folder, "at_rest", minutes=10)
    found = {match[1].lower(): float(match[2]) for match in re.finditer(rf"(?m)^(\S+) = ({spice.NUMBER})\s*$", log)}
    if "op_done" not in found or "lsupply#branch" not in found:
        raise spice.SimulationError(f"the operating point of the loop at rest was not printed (see {folder / 'at_rest.log'})")
    nodes = {name: value for name, value in found.items() if "#" not in name and name != "op_done"}
    for name in ("supply", "supply_l"):
        if name in nodes:
            nodes[name] = vdd
    if injection:
        for name in FILTER:
            if name not in nodes:
                raise spice.SimulationError(f"the operating point of the loop at rest printed no {name}")
            nodes[name] -= float(injection)
    return {"nodes": nodes, "current": found["lsupply#branch"] + float(excess)}


def read(path, probes=PROBES):
    """{name: (time, value)} of the probes and the supply current from a run's wrdata file.

    ngspice writes some breakpoints twice, at the same time; the later sample is kept, as the
    oscillator sweep does. A time that goes back is an error.
    """
    columns = spice.wrdata(path)
    names = list(probes) + ["isupply"]
    if len(columns) != len(names):
        raise spice.SimulationError(f"{path} has {len(columns)} traces, not {len(names)}")
    traces = {}
    for name, (time_axis, value) in zip(names, columns):
        if np.any(np.diff(time_axis) < 0):
            raise spice.SimulationError(f"{path}: time goes back in the trace of {name}")
        keep = edge_tools.later_of_repeats(time_axis)
        traces[name] = (time_axis[keep], value[keep])
    return traces


def codes_at(traces, ref_edges, vdd):
    """The TDC's code and error for each reference edge, read three quarters of a period later.

    The TDC retimes on REF's falling edge, so its word for rising edge k is stable from half a
    period after it until the next falling edge.
    """
    time_axis = traces["ones"][0]
    rows = []
    for rise in ref_edges:
        held = rise + 0.75 * PERIOD
        if held > time_axis[-1]:
            break
        at = {name: float(np.interp(held, *traces[name])) for name in ("ones", "q0", "q15", "lead")}
        ones = int(round(at["ones"]))
        if at["q0"] > vdd / 2 and at["q15"] < vdd / 2:
            error = 8 - ones
        else:
            error = -8 if at["lead"] > vdd / 2 else 8
        after = rise + 0.25 * PERIOD
        rows.append(dict(ones=ones, error=error,
                         word=float(np.interp(after, *traces["word"])),
                         p=float(np.interp(after, *traces["signed_p"]))))
    return rows


BEHAVIOURAL = ROOT / "benches" / "behavioural" / "dco.inc"


def settling_deck(title, *, vdd, ref_edges, stop, fitted, word, logic, reset_release, data="settle.txt", max_step=1e-12):
    """The two-run fallback's settling run: behavioural ring and divider fitted at the corner, the
    REF buffer and TDC on transistors, and the co-simulated logic.

    fitted holds f0 (the ring at the preset codes, Hz), integral_gain and proportional_gain
    (fractional frequency per code, the proportional one positive for added load). The divider's
    phase starts with DIV's rising edges at (k + 1/4)/f_ref.
    """
    header, netlist, folder = spice.environment()
    probes = ["ref_in", "ref", "div", "ones", "q0", "q15", "lead", "word", "signed_p"]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {BEHAVIOURAL}",
        f".include {LOGIC}",
        *supply_and_reference(ref_edges, vdd),
        "Xrefbuf vdd 0 ref_in ref refbuf",
        "Xtdc vdd 0 ref div " + " ".join(Q) + " lead tdc",
        *logic_load(folder),
        "",
        "* loop logic, co-simulated",
        f'.model loop_logic_cosim d_cosim simulation="ivlng" sim_args=["./{Path(logic).name}"] delay=20p',
        f"Vreset rst_n 0 pwl(0 0 {reset_release - EDGE / 2:.7e} 0 {reset_release + EDGE / 2:.7e} {{vdd}})",
        "Xlogic vdd 0 ref rst_n " + " ".join(Q) + " lead " + " ".join(OUTPUTS) + " loop_logic",
        "",
        "* ring and divide-by-24, fitted at this corner; 80 on the sine gives DIV edges of about 15 ps",
        "Xdco vdd 0 " + " ".join(OUTPUTS) + " vdd div dco_behavioural",
        f"+ f0={fitted['f0']:.9e} integral_gain={fitted['integral_gain']:.6e} proportional_gain={fitted['proportional_gain']:.6e}",
        f"+ word0={word} ratio={RATIO} fref={F_REF:.6e} sharpness=80",
        "",
        "Bones ones 0 v = (" + " + ".join(f"v({name})" for name in Q) + ")/{vdd}",
        "Bword word 0 v = v(xdco.word)",
        "Bsigned signed_p 0 v = v(xdco.proportional)",
        "",
        "* the phase integrator has no DC path, so it is held at zero for the operating point",
        ".ic v(xdco.advance)=0",
        SHUNT,
        f".tran 1p {stop:.7e} 0 {max_step:.3g}",
        *control(data, probes),
    ]
    return "\n".join(lines) + "\n", probes
