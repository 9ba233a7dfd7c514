"""Bit-exact reference of rtl/regs.sv."""

CONTROL = 0x00
BAND_OVERRIDE = 0x01
WORD_OVERRIDE = 0x02
KP = 0x03
KI = 0x04
BIAS_WAIT = 0x05
STATUS = 0x10
BAND = 0x11
WORD = 0x12
G_P = 0x13
G_I = 0x14
KP_CODE = 0x15
KI_CODE = 0x16
COUNT = 0x17

RATIO_RESET = 24
WORD_RESET = 512
KP_RESET = 62
KI_RESET = 240
BIAS_WAIT_RESET = 64
RATIO_MIN, RATIO_MAX = 12, 24

# CONTROL fields
TRIM_BYPASS = 1 << 8
BAND_OVERRIDE_ENABLE = 1 << 9
WORD_OVERRIDE_ENABLE = 1 << 10
RESTART = 1 << 15

# input widths
INPUTS = {
    "address": 5, "write_data": 16, "write": 1,
    "state": 3, "locked": 1, "cal_fail": 1, "cal_cause": 2, "attempts": 2,
    "band": 4, "word": 10, "g_p": 16, "g_i": 16, "kp_code": 8, "ki_code": 16, "measured": 12,
}

OUTPUTS = ("read_data", "ratio", "m", "s", "ratio_changed", "restart", "trim_bypass",
           "band_override_enable", "band_override", "word_override_enable", "word_override",
           "kp", "ki", "bias_wait")


class Regs:
    """Register block, one call of clock() per REF rising edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.read_data = 0
        self.ratio = RATIO_RESET
        self.ratio_changed = 0
        self.restart = 0
        self.trim_bypass = 0
        self.band_override_enable = 0
        self.band_override = 0
        self.word_override_enable = 0
        self.word_override = WORD_RESET
        self.kp = KP_RESET
        self.ki = KI_RESET
        self.bias_wait = BIAS_WAIT_RESET
        return self.outputs()

    def outputs(self):
        values = {name: getattr(self, name) for name in OUTPUTS if name not in ("m", "s")}
        values["m"] = self.ratio >> 2
        values["s"] = self.ratio & 3
        return {name: values[name] for name in OUTPUTS}

    def read(self, address, inputs):
        """The word that address reads, from the registers and inputs before the edge."""
        control = (self.word_override_enable << 10 | self.band_override_enable << 9
                   | self.trim_bypass << 8 | self.ratio)
        status = (inputs["attempts"] << 12 | inputs["cal_cause"] << 8 | inputs["cal_fail"] << 5
                  | inputs["locked"] << 4 | inputs["state"])
        words = {
            CONTROL: control,
            BAND_OVERRIDE: self.band_override,
            WORD_OVERRIDE: self.word_override,
            KP: self.kp,
            KI: self.ki,
            BIAS_WAIT: self.bias_wait,
            STATUS: status,
            BAND: inputs["band"],
            WORD: inputs["word"],
            G_P: inputs["g_p"],
            G_I: inputs["g_i"],
            KP_CODE: inputs["kp_code"],
            KI_CODE: inputs["ki_code"],
            COUNT: inputs["measured"],
        }
        return words.get(address, 0)

    def clock(self, rst_n=1, **inputs):
        """Outputs after the edge, from the inputs just before it."""
        if set(inputs) != set(INPUTS):
            raise ValueError(f"inputs must be exactly {sorted(INPUTS)}")
        for name, width in {**INPUTS, "rst_n": 1}.items():
            value = rst_n if name == "rst_n" else inputs[name]
            if not isinstance(value, int) or not 0 <= value < 1 << width:
                raise ValueError(f"{name} = {value!r} does not fit {width} bits")
        if not rst_n:
            return self.reset()

        address, data, write = inputs["address"], inputs["write_data"], inputs["write"]
        self.read_data = self.read(address, inputs)

        new_ratio = data & 0x1F
        valid = RATIO_MIN <= new_ratio <= RATIO_MAX
        control = write and address == CONTROL
        self.ratio_changed = int(bool(control and valid and new_ratio != self.ratio))
        self.restart = int(bool(control and data & RESTART))
        if control:
            if valid:
                self.ratio = new_ratio
            self.trim_bypass = data >> 8 & 1
            self.band_override_enable = data >> 9 & 1
            self.word_override_enable = data >> 10 & 1

        if write:
            if address == BAND_OVERRIDE:
                self.band_override = data & 0xF
            elif address == WORD_OVERRIDE:
                self.word_override = data & 0x3FF
            elif address == KP:
                self.kp = data & 0xFF
            elif address == KI:
                self.ki = data
            elif address == BIAS_WAIT:
                self.bias_wait = data
        return self.outputs()
