"""Bit-exact reference of rtl/dpll_logic.sv, composed of the references of its modules."""

from hakea.loopmath import loop_core, p_register, tdc_decode
from hakea.logic import sequencer as steps
from hakea.logic.count import BandSearch, CountSync, FreqCount, FreqLock
from hakea.logic.lock_detect import LockDetect
from hakea.logic.regs import Regs
from hakea.logic.sequencer import Sequencer
from hakea.logic.trim import GainTrim

INPUTS = {"q": 16, "lead": 1, "count_gray": 4, "reg_address": 5, "reg_write_data": 16, "reg_write": 1, "rst_n": 1}

OUTPUTS = ("reg_read_data", "band", "i_u", "i_b", "p", "bias_en", "m", "s", "locked", "cal_fail")

OBSERVABLES = ("state", "error", "integral", "word", "cal_cause", "attempts", "loop_run", "gear",
               "loop_kp", "loop_ki", "measured", "kp_code", "ki_code", "g_p", "g_i")

MID_WORD = 512


def unary(word):
    """The 31 thermometer bits of the integral DAC for a 10-bit word."""
    return (1 << (word >> 5)) - 1


class DpllLogic:
    """The whole loop logic, one call of clock() per REF rising edge."""

    def __init__(self):
        self.registers = Regs()
        self.control = Sequencer()
        self.synchroniser = CountSync()
        self.counter = FreqCount()
        self.bands = BandSearch()
        self.coarse = FreqLock()
        self.trim = GainTrim()
        self.detector = LockDetect()
        self.reset()

    def reset(self):
        """State after one REF rise with rst_n low."""
        return self.clock(q=0, lead=0, count_gray=0, reg_address=0, reg_write_data=0, reg_write=0, rst_n=0)

    def _loop_reset(self):
        # With rst_n low the preset is mid code whatever the sequencer held before
        self.integral = MID_WORD << 16
        self.accumulator = 0
        self.p = 0
        self.word = MID_WORD

    def clock(self, q, lead, count_gray, reg_address, reg_write_data, reg_write, rst_n=1):
        """Top outputs and observables after the edge, from the inputs just before it."""
        values = {"q": q, "lead": lead, "count_gray": count_gray, "reg_address": reg_address,
                  "reg_write_data": reg_write_data, "reg_write": reg_write, "rst_n": rst_n}
        for name, width in INPUTS.items():
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
                raise ValueError(f"{name} = {value!r} does not fit {width} bits")

        ones, q0, q15 = bin(q).count("1"), bool(q & 1), bool(q >> 15 & 1)
        self.error = int(tdc_decode(ones, q0, q15, bool(lead)))

        if not rst_n:
            for module in (self.registers, self.control, self.synchroniser, self.counter, self.bands,
                           self.coarse, self.trim, self.detector):
                module.reset()
            self._loop_reset()
            return self.outputs()

        # every module's outputs before the edge
        control = self.control.outputs()
        registers = self.registers.outputs()
        count = self.synchroniser.outputs()["count"]
        counter = self.counter.outputs()
        bands = self.bands.outputs()
        coarse = self.coarse.outputs()
        trim = self.trim.outputs()
        detector = self.detector.outputs()
        state = control["state"]
        band = self._band()
        whole = self.integral >> 16
        target = registers["m"] << 6
        trim_holds = state == steps.TRIM and trim["busy"]

        if control["lock_preset"]:
            preset = (coarse["u"] << 5 | 16) << 16
        elif trim_holds:
            preset = trim["hold_word"] << 16
        else:
            preset = control["preset_word"] << 16 | control["preset_fraction"]

        # edge
        self.registers.clock(
            address=reg_address, write_data=reg_write_data, write=reg_write,
            state=state, locked=int(detector["locked"] and state == steps.TRACK), cal_fail=control["cal_fail"],
            cal_cause=control["cal_cause"], attempts=control["attempts"], band=band, word=whole,
            g_p=trim["g_p"], g_i=trim["g_i"], kp_code=trim["kp_code"], ki_code=trim["ki_code"],
            measured=counter["measured"],
        )
        self.control.clock(
            bias_wait=registers["bias_wait"], ratio_changed=registers["ratio_changed"],
            restart=registers["restart"], trim_bypass=registers["trim_bypass"],
            band_override_enable=registers["band_override_enable"], band_override=registers["band_override"],
            word_override_enable=registers["word_override_enable"], word_override=registers["word_override"],
            kp=registers["kp"], ki=registers["ki"],
            search_done=bands["done"], search_band=bands["band"],
            lock_done=coarse["done"], lock_u=coarse["u"], lock_out_of_range=coarse["out_of_range"],
            error=self.error, integral=self.integral,
            trim_done=trim["done"], trim_fail=trim["fail"], kp_code=trim["kp_code"], ki_code=trim["ki_code"],
            locked=detector["locked"], lost=detector["lost"],
        )
        self.synchroniser.clock(count_gray=count_gray)
        self.counter.clock(start=bands["measure_start"] | coarse["measure_start"],
                           count=count, target=target)
        measure = {"measure_done": counter["done"], "measure_faster": counter["faster"],
                   "measure_distance": counter["distance"]}
        self.bands.clock(start=control["search_start"], target=target, **measure,
                         rst_n=int(state == steps.BAND_SEARCH))
        self.coarse.clock(start=control["lock_start"], target=target, **measure,
                          rst_n=int(state == steps.FREQ_LOCK))
        self.trim.clock(start=control["trim_start"], error=self.error, word0=control["preset_word"],
                        fraction0=control["preset_fraction"], rst_n=int(not (trim["busy"] and state != steps.TRIM)))
        self.detector.clock(enable=control["lock_enable"], error=self.error, word=whole)

        _, p_signed, integral, _, word, accumulator = loop_core(
            bool(control["loop_run"]), ones, q0, q15, bool(lead), control["loop_kp"], control["loop_ki"],
            preset, bool(control["gear"]), self.integral, self.accumulator)
        self.integral, self.accumulator, self.word = int(integral), int(accumulator), int(word)
        self.p = p_register(int(p_signed))
        return self.outputs()

    def _band(self):
        if self.control.state == steps.BAND_SEARCH:
            return self.bands.outputs()["band"]
        return self.control.band

    def outputs(self):
        control = self.control.outputs()
        registers = self.registers.outputs()
        trim = self.trim.outputs()
        detector = self.detector.outputs()
        trim_holds = control["state"] == steps.TRIM and trim["busy"]
        return {
            "reg_read_data": registers["read_data"],
            "band": self._band(),
            "i_u": unary(self.word),
            "i_b": self.word & 0x1F,
            "p": trim["hold_p"] if trim_holds else self.p,
            "bias_en": control["bias_en"],
            "m": registers["m"],
            "s": registers["s"],
            "locked": int(detector["locked"] and control["state"] == steps.TRACK),
            "cal_fail": control["cal_fail"],
            "state": control["state"],
            "error": self.error,
            "integral": self.integral,
            "word": self.word,
            "cal_cause": control["cal_cause"],
            "attempts": control["attempts"],
            "loop_run": control["loop_run"],
            "gear": control["gear"],
            "loop_kp": control["loop_kp"],
            "loop_ki": control["loop_ki"],
            "measured": self.counter.outputs()["measured"],
            "kp_code": trim["kp_code"],
            "ki_code": trim["ki_code"],
            "g_p": trim["g_p"],
            "g_i": trim["g_i"],
        }
