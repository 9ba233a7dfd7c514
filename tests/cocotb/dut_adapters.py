"""Per-cycle adapters between the plant and a DUT, each with its own scoreboard."""

from hakea.logic import top
from hakea.loopmath import loop_core, p_register, tdc_decode


def resolved(dut, name):
    """A DUT output as an int. An X or Z fails the run, as the plant cannot take it."""
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise ValueError(f"{name} is {value.binstr} at {dut._name}")
    return int(value)


def decoded(q, lead):
    """The TDC error that sample (q, lead) gives."""
    return int(tdc_decode(bin(q).count("1"), bool(q & 1), bool(q >> 15 & 1), bool(lead)))


class LoopCore:
    """loop_core alone: the band is fixed by the case, and the integral DAC's code is read from
    its unary and binary registers, as the DAC sees it."""

    reset_cycles = 2

    def __init__(self, settings):
        self.band = settings["band"]
        self.kp, self.ki = settings["kp"], settings["ki"]
        self.preset, self.gear = settings["preset"], settings["gear"]

        # registers after REF rise 0, which the logic spends in reset
        _, p, integral, _, word, accumulator = loop_core(False, 8, True, False, False, self.kp, self.ki,
                                                         self.preset, self.gear, self.preset, 0)
        self.expected = {"p": p_register(int(p)), "integral": int(integral), "word": int(word)}
        self.integral, self.accumulator = int(integral), int(accumulator)
        self.error = decoded(0, 0)

    def setup(self, dut):
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.lead.value = 0
        dut.kp.value = self.kp
        dut.ki.value = self.ki
        dut.integral_preset.value = self.preset
        dut.gear.value = self.gear

    def release(self, dut):
        dut.rst_n.value = 1

    def plant_inputs(self, dut):
        unary, binary = resolved(dut, "i_u"), resolved(dut, "i_b")
        return self.band, bin(unary).count("1") * 32 + binary, resolved(dut, "p")

    def drive(self, dut, sample):
        dut.q.value = sample["q"]
        dut.lead.value = sample["lead"]

    def check(self, dut, sample):
        """Mismatches between the DUT's registers after this REF rise and the reference, then
        the reference stepped on to the next rise with this sample."""
        mismatches = []
        for name, value in self.expected.items():
            found = resolved(dut, name)
            if found != value:
                mismatches.append(f"{name} {found}, expected {value}")
        unary = resolved(dut, "i_u")
        if unary & (unary + 1) or bin(unary).count("1") * 32 + resolved(dut, "i_b") != self.expected["word"]:
            mismatches.append(f"i_u {unary:#x} and i_b {resolved(dut, 'i_b')} do not spell word {self.expected['word']}")

        # The error port still decodes the previous sample, which is driven until this edge.
        found = dut.error.value
        if not found.is_resolvable or found.signed_integer != self.error:
            mismatches.append(f"error {found.binstr}, expected {self.error}")

        q = sample["q"]
        ones, q0, q15 = bin(q).count("1"), bool(q & 1), bool(q >> 15 & 1)
        error, p, integral, _, word, accumulator = loop_core(True, ones, q0, q15, bool(sample["lead"]), self.kp,
                                                             self.ki, self.preset, self.gear, self.integral,
                                                             self.accumulator)
        self.expected = {"p": p_register(int(p)), "integral": int(integral), "word": int(word)}
        self.integral, self.accumulator, self.error = int(integral), int(accumulator), int(error)
        return mismatches


class DpllLogic:
    """The whole loop logic. The reference top runs on the same inputs as the DUT, and every top
    output (and the sequencer's state, which the cases act on) is compared after every rise. An X
    or Z is reported as a mismatch, not raised, so the case counts it. Register accesses come from
    request(); without one the port reads STATUS."""

    reset_cycles = 2
    compared = top.OUTPUTS + ("state",)

    def __init__(self, settings=None):
        self.reference = top.DpllLogic()
        self.expected = self.reference.outputs()
        self.rst_n = 0
        self.access = None

    def setup(self, dut):
        self.handles = {name: getattr(dut, name) for name in self.compared}
        dut.rst_n.value = 0
        for name in ("q", "lead", "count_gray", "reg_address", "reg_write_data", "reg_write"):
            getattr(dut, name).value = 0

    def release(self, dut):
        self.rst_n = 1
        dut.rst_n.value = 1

    def read(self, dut):
        """The compared outputs after this rise, None where a bit is X or Z."""
        found = {}
        for name, handle in self.handles.items():
            value = handle.value
            found[name] = int(value) if value.is_resolvable else None
        return found

    def compare(self, found):
        mismatches = []
        for name in self.compared:
            if found[name] is None:
                mismatches.append(f"{name} is unknown")
            elif found[name] != self.expected[name]:
                mismatches.append(f"{name} {found[name]}, expected {self.expected[name]}")
        return mismatches

    def request(self, address, data=0, write=0):
        self.access = (address, data, write)

    def step(self, inputs):
        """The reference on to the next rise with these inputs (sample, access and rst_n)."""
        self.expected = self.reference.clock(**inputs)

    def inputs(self, sample):
        address, data, write = self.access or (0x10, 0, 0)
        return {"q": sample["q"], "lead": sample["lead"], "count_gray": sample["count_gray"], "reg_address": address,
                "reg_write_data": data, "reg_write": write, "rst_n": self.rst_n}

    def plant_inputs(self, dut):
        unary, binary = resolved(dut, "i_u"), resolved(dut, "i_b")
        return resolved(dut, "band"), bin(unary).count("1") * 32 + binary, resolved(dut, "p")

    def check(self, dut, sample):
        mismatches = self.compare(self.read(dut))
        self.step(self.inputs(sample))
        return mismatches

    def drive(self, dut, sample):
        self.apply(dut, self.inputs(sample))
        self.access = None

    def apply(self, dut, inputs):
        for name, value in inputs.items():
            getattr(dut, name).value = value
