"""Bit-exact reference of rtl/sequencer.sv."""

# states
BIAS_WAIT = 0
BAND_SEARCH = 1
FREQ_LOCK = 2
ACQUIRE = 3
TRIM = 4
TRACK = 5
PARKED = 6
STATES = ("BIAS_WAIT", "BAND_SEARCH", "FREQ_LOCK", "ACQUIRE", "TRIM", "TRACK", "PARKED")

# causes
OUT_OF_RANGE = 0
ACQUIRE_TIMEOUT = 1
TRIM_FAILED = 2
NO_LOCK = 3

MID_WORD = 512
MID_BAND = 8
QUIET_LIMIT = 2
QUIET_CYCLES = 16
ACQUIRE_LIMIT = 512
TRACK_LIMIT = 1024
ATTEMPTS_MAX = 3
TOP_CODE = 31
FASTEST_BAND = 0
SLOWEST_BAND = 15

INPUTS = {
    "bias_wait": 16, "ratio_changed": 1, "restart": 1, "trim_bypass": 1,
    "band_override_enable": 1, "band_override": 4, "word_override_enable": 1, "word_override": 10,
    "kp": 8, "ki": 16,
    "search_done": 1, "search_band": 4, "lock_done": 1, "lock_u": 5, "lock_out_of_range": 1,
    "error": 5, "integral": 26,
    "trim_done": 1, "trim_fail": 1, "kp_code": 8, "ki_code": 16,
    "locked": 1, "lost": 1,
}

OUTPUTS = ("state", "bias_en", "loop_run", "gear", "loop_kp", "loop_ki", "preset_word", "preset_fraction", "band",
           "search_start", "lock_start", "lock_preset", "trim_start", "lock_enable", "attempts", "cal_fail", "cal_cause")


class Sequencer:
    """Start-up sequencer, one call of clock() per REF rising edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = BIAS_WAIT
        self.bias_en = 0
        self.loop_run = 0
        self.gear = 0
        self.loop_kp = 0
        self.loop_ki = 0
        self.preset_word = MID_WORD
        self.preset_fraction = 0
        self.band = MID_BAND
        self.search_start = 0
        self.lock_start = 0
        self.trim_start = 0
        self.lock_enable = 0
        self.attempts = 0
        self.cal_fail = 0
        self.cal_cause = 0
        self.timer = 0
        self.quiet_run = 0
        self.trimmed = 0
        self.moved = 0
        self.moved_faster = 0
        self.first_in_range = 0
        self.returning = 0
        self.found_band = MID_BAND
        self.lock_preset = 0
        return self.outputs()

    def outputs(self):
        return {name: getattr(self, name) for name in OUTPUTS}

    def clock(self, rst_n=1, **inputs):
        """Outputs after the edge, from the inputs just before it (error signed, -16..15)."""
        if set(inputs) != set(INPUTS):
            raise ValueError(f"inputs must be exactly {sorted(INPUTS)}")
        for name, width in INPUTS.items():
            value = inputs[name]
            low, high = (-16, 15) if name == "error" else (0, (1 << width) - 1)
            if not isinstance(value, int) or not low <= value <= high:
                raise ValueError(f"{name} = {value!r} is outside {low}..{high}")
        if rst_n not in (0, 1):
            raise ValueError(f"rst_n = {rst_n!r} is not 0 or 1")
        if not rst_n:
            return self.reset()

        i = inputs
        state_next = self.state
        timer_next = self.timer
        quiet_run_next = self.quiet_run
        trimmed_next = self.trimmed
        moved_next = self.moved
        moved_faster_next = self.moved_faster
        first_in_range_next = self.first_in_range
        returning_next = 0
        found_band_next = self.found_band
        preset_word_next = self.preset_word
        preset_fraction_next = self.preset_fraction
        band_next = self.band
        search_start_next = lock_start_next = trim_start_next = 0
        attempts_next = self.attempts
        cal_fail_next = self.cal_fail
        cal_cause_next = self.cal_cause
        launch = band_found = enter_acquire = load = fail = 0
        cause = OUT_OF_RANGE

        quiet = abs(i["error"]) <= QUIET_LIMIT

        if self.state != BIAS_WAIT and (i["restart"] or i["ratio_changed"]):
            attempts_next = 0
            cal_fail_next = 0
            cal_cause_next = 0
            launch = 1
        else:
            # progress within the state
            if self.state == BIAS_WAIT:
                if self.timer + 1 >= i["bias_wait"]:
                    launch = 1
                else:
                    timer_next = self.timer + 1
            elif self.state == BAND_SEARCH:
                if i["search_done"]:
                    band_next = i["search_band"]
                    band_found = 1
            elif self.state == FREQ_LOCK:
                at_top = i["lock_u"] == TOP_CODE
                at_end = at_top or i["lock_u"] == 0
                neighbour = self.band != (FASTEST_BAND if at_top else SLOWEST_BAND)
                # an end code moves the band once, and the opposite end code after it goes back
                if self.returning:
                    enter_acquire = 1
                elif i["lock_done"]:
                    if not self.moved and at_end and neighbour and not i["band_override_enable"]:
                        band_next = self.band - 1 if at_top else self.band + 1
                        moved_next = 1
                        moved_faster_next = int(at_top)
                        first_in_range_next = int(not i["lock_out_of_range"])
                        lock_start_next = 1
                    elif self.moved and at_end and at_top != self.moved_faster and self.first_in_range:
                        band_next = self.band + 1 if self.moved_faster else self.band - 1
                        preset_word_next = TOP_CODE << 5 | 16 if self.moved_faster else 16
                        preset_fraction_next = 0
                        returning_next = 1
                    elif i["lock_out_of_range"] or (self.moved and at_end):
                        fail, cause = 1, OUT_OF_RANGE
                    else:
                        preset_word_next = i["lock_u"] << 5 | 16
                        preset_fraction_next = 0
                        enter_acquire = 1
            elif self.state == ACQUIRE:
                quiet_run_next = (self.quiet_run + 1) & 0xF if self.loop_run and quiet else 0
                if self.loop_run and quiet and self.quiet_run == QUIET_CYCLES - 1:
                    preset_word_next = i["integral"] >> 16
                    preset_fraction_next = i["integral"] & 0xFFFF
                    trimmed_next = int(not i["trim_bypass"])
                    timer_next = 0
                    quiet_run_next = 0
                    if i["trim_bypass"]:
                        state_next = TRACK
                    else:
                        state_next = TRIM
                        trim_start_next = 1
                elif self.timer == ACQUIRE_LIMIT - 1:
                    fail, cause = 1, ACQUIRE_TIMEOUT
                else:
                    timer_next = self.timer + 1
            elif self.state == TRIM:
                if i["trim_done"]:
                    if i["trim_fail"]:
                        fail, cause = 1, TRIM_FAILED
                    else:
                        state_next = TRACK
                        load = 1
            elif self.state == TRACK:
                if i["lost"]:
                    launch = 1
                elif i["locked"]:
                    attempts_next = 0
                elif self.timer == TRACK_LIMIT - 1:
                    fail, cause = 1, NO_LOCK
                else:
                    timer_next = self.timer + 1

            # failed attempt, the last one parks on the band found before any move
            if fail:
                if self.attempts == ATTEMPTS_MAX - 1:
                    state_next = PARKED
                    band_next = self.found_band
                    attempts_next = ATTEMPTS_MAX
                    cal_fail_next = 1
                    cal_cause_next = cause
                    preset_word_next = MID_WORD
                    preset_fraction_next = 0
                else:
                    attempts_next = self.attempts + 1
                    launch = 1

        # new attempt
        if launch:
            moved_next = 0
            preset_word_next = MID_WORD
            preset_fraction_next = 0
            if i["band_override_enable"]:
                band_next = i["band_override"]
                band_found = 1
            else:
                state_next = BAND_SEARCH
                search_start_next = 1

        if band_found:
            found_band_next = band_next
            if i["word_override_enable"]:
                preset_word_next = i["word_override"]
                preset_fraction_next = 0
                enter_acquire = 1
            else:
                state_next = FREQ_LOCK
                lock_start_next = 1

        if enter_acquire:
            state_next = ACQUIRE

        if launch or enter_acquire:
            timer_next = 0
            quiet_run_next = 0

        # registers
        track_gains = state_next == TRACK and trimmed_next
        self.state = state_next
        self.bias_en = int(state_next != BIAS_WAIT)
        self.loop_run = int(state_next in (ACQUIRE, TRACK) and not enter_acquire and not load)
        self.gear = int(state_next == ACQUIRE)
        self.loop_kp = i["kp_code"] if track_gains else i["kp"]
        self.loop_ki = i["ki_code"] if track_gains else i["ki"]
        self.preset_word = preset_word_next
        self.preset_fraction = preset_fraction_next
        self.band = band_next
        self.search_start = search_start_next
        self.lock_start = lock_start_next
        self.trim_start = trim_start_next
        self.lock_enable = int(state_next == TRACK)
        self.attempts = attempts_next
        self.cal_fail = cal_fail_next
        self.cal_cause = cal_cause_next
        self.timer = timer_next
        self.quiet_run = quiet_run_next
        self.trimmed = trimmed_next
        self.moved = moved_next
        self.moved_faster = moved_faster_next
        self.first_in_range = first_in_range_next
        self.returning = returning_next
        self.found_band = found_band_next
        self.lock_preset = int(state_next == FREQ_LOCK and not returning_next)
        return self.outputs()
