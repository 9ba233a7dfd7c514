"""The oscillator laid out flat at the top of a deck, for the noise estimate's runs.

The same blocks and loads as the dco level (spice/levels/dco.sp) and the osc bench's decks: bias,
integral DAC, ring, band bank, proportional DAC, the three restorers, the prescaler into 1 fF of
counter clock gates and the buffer into the 20 fF sampling switch. At the top of the deck the
ring's nodes (n1, n2, n3), its supply (vring) and the bias lines are nets of their own, so a kick
source or a source that holds a node can reach them, which a subcircuit's inner nodes can't.
"""

from hakea import dco

SOURCE_OHMS = dco.SOURCE_OHMS

BLOCKS = [
    "Xbias vdd 0 en pbias nbias bias",
    "Xidac vdd 0 pbias " + " ".join(f"i_u{k}" for k in range(dco.UNARY - 1, -1, -1)) + " "
    + " ".join(f"i_b{k}" for k in range(dco.BINARY - 1, -1, -1)) + " vring idac",
    "Xring vring 0 n1 n2 n3 ring",
    "Xbank vdd 0 n1 n2 n3 band3 band2 band1 band0 bank",
    "Xpdac vdd 0 n1 n2 n3 p6 p5 p4 p3 p2 p1 p0 pdac",
    # restorers: n1 to the prescaler, n2 to the output buffer, a matching dummy on n3
    "Xdiv vdd 0 n1 clk_div restore",
    "Xout vdd 0 n2 clk_out restore",
    "Xdummy vdd 0 n3 spare restore",
]

# what the restorers drive
LOADS = [
    "Xpre vdd 0 clk_div mc pre_out prescaler",
    "Ccounters pre_out 0 {1f*cap_scale}",
    "Xbuf vdd 0 clk_out buf_out buffer",
    "Cswitch buf_out 0 {20f*cap_scale}",
]

# Block of each device, by the instance that holds it, for grouping noise contributions
GROUPS = {"xring": "ring", "xbank": "bank", "xpdac": "pdac", "xdiv": "restorers", "xout": "restorers",
          "xdummy": "restorers", "xidac": "idac", "xbias": "bias", "xpre": "prescaler", "xbuf": "buffer"}


def levels(band, code, pcode=0, mc=0):
    """{port: 0 or 1} of every control input for one held setting."""
    return {"en": 1, "mc": mc} | dco.band_bits(band) | dco.integral_bits(code) | dco.proportional_bits(pcode)


def control_lines(band, code, pcode=0, mc=0):
    """Each control input held by a DC source through 50 ohm, one source a level."""
    lines = ["Vhigh high 0 {vdd}", "Vlow low 0 0"]
    for name, level in levels(band, code, pcode, mc).items():
        lines.append(f"R{name} {'high' if level else 'low'} {name} {SOURCE_OHMS}")
    return lines


def oscillator_lines(band, code, pcode=0, mc=0, loads=True):
    """The flat oscillator with its held controls, supplied from node vdd, and with `loads` the
    prescaler and buffer behind its restorers. A deck frozen at a bias point of the cycle leaves
    them out: none of their noise reaches the ring's nodes through the restorers, and with a
    restorer's input held near its trip point their high-gain nodes left the operating point
    with a singular matrix (the buffer's output stage at tt, N = 18)."""
    return BLOCKS + (LOADS if loads else []) + control_lines(band, code, pcode, mc)


def op_start():
    """Operating-point start for the flat oscillator: the running bias levels, as the osc bench's
    first start, and the ring held low so that it starts oscillating from a known state."""
    return [".nodeset v(nbias)=0.55 v(xbias.pg)=0.28 v(pbias)=0.28 v(vring)=0.38 v(xidac.pc)=0.23",
            ".ic v(n1)=0 v(n2)=0 v(n3)=0"]


CONTROLS = {f"r{port}" for port in dco.PORTS + ["mc"]}


def group_of(device):
    """The block that a device's hierarchical name (as ngspice writes it, e.g. n.xring.np1 or
    xring.np1) belongs to, 'controls' for the deck's own 50 ohm control drives, or 'other'."""
    parts = device.lower().split(".")
    for part in parts:
        if part in GROUPS:
            return GROUPS[part]
    if parts[-1] in CONTROLS:
        return "controls"
    return "other"


def _nets(line):
    words = line.split()
    return words[1:-1] if words[0][0] in "Xx" else words[1:3]


# what exists only with the loads behind the restorers
LOAD_INSTANCES = {line.split()[0].lower() for line in LOADS if line[0] in "Xx"}
LOAD_NETS = ({net.lower() for line in LOADS for net in _nets(line)}
             - {net.lower() for line in BLOCKS + control_lines(0, 0) for net in _nets(line)} - {"vdd"})


def without_loads(node):
    """Whether a node of the loaded oscillator is also in a deck without its loads."""
    node = node.lower()
    return node.split(".")[0] not in LOAD_INSTANCES and node not in LOAD_NETS
