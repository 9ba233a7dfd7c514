Register map
============

The register block (``rtl/regs.sv``) is a synchronous port on REF. A write takes one cycle with
``write`` high, and a read returns the addressed register on ``read_data`` in the cycle after the
address is presented, so a host can stream one access per REF cycle with no wait states. Control
fields drive the sequencer and the dividers directly, and the status and result registers show the
sequencer, band search, trim and frequency count as they are in each cycle. Reset
(``rst_n`` low, synchronous) loads every control register with the reset value below.

Ports
-----

Every output is a register or a bit slice of one. The status and result inputs are sampled into
``read_data`` at the same edge as the address, with no capture of their own.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Description
   * - clock
     - in
     - 1
     - REF, 250 MHz
   * - rst_n
     - in
     - 1
     - Synchronous reset, active low
   * - address
     - in
     - 5
     - Register address
   * - write_data
     - in
     - 16
     - Data written when ``write`` is high
   * - write
     - in
     - 1
     - Write enable
   * - read_data
     - out
     - 16
     - Contents of the register addressed in the cycle before
   * - state
     - in
     - 3
     - Sequencer state, coded as in the state table below
   * - locked
     - in
     - 1
     - ``locked`` from lock_detect
   * - cal_fail
     - in
     - 1
     - Sequencer has parked the loop after three failed attempts
   * - cal_cause
     - in
     - 2
     - Cause of the failure that parked the loop, coded as in the cause table below
   * - attempts
     - in
     - 2
     - Failed attempts in a row, 0 to 3
   * - band
     - in
     - 4
     - Band from the last band search, or its neighbour after the frequency lock's move
   * - word
     - in
     - 10
     - Whole integral code (bits 25:16 of the integral word)
   * - g_p, g_i
     - in
     - 16 each
     - Gains measured by the trim, 16 fraction bits
   * - kp_code, ki_code
     - in
     - 8, 16
     - Gains computed by the trim
   * - measured
     - in
     - 12
     - Result of the last frequency count (``measured`` of freq_count)
   * - ratio
     - out
     - 5
     - Division ratio N, 12 to 24
   * - m, s
     - out
     - 3, 2
     - Swallow counter settings, M = N / 4 and S = N mod 4, so N = 4M + S
   * - ratio_changed
     - out
     - 1
     - One-cycle pulse after a write that changes N
   * - restart
     - out
     - 1
     - One-cycle pulse after a write of 1 to RESTART
   * - trim_bypass
     - out
     - 1
     - TRIM_BYPASS from CONTROL
   * - band_override_enable
     - out
     - 1
     - BAND_OVERRIDE_EN from CONTROL
   * - band_override
     - out
     - 4
     - BAND_OVERRIDE register
   * - word_override_enable
     - out
     - 1
     - WORD_OVERRIDE_EN from CONTROL
   * - word_override
     - out
     - 10
     - WORD_OVERRIDE register
   * - kp, ki
     - out
     - 8, 16
     - KP and KI registers
   * - bias_wait
     - out
     - 16
     - BIAS_WAIT register

Registers
---------

Control registers are at 0x00 to 0x05 and read-only registers at 0x10 to 0x17. Every other address
reads 0 and ignores writes. Reserved bits read 0 and ignore writes, and a write to a read-only
register has no effect.

.. list-table::
   :header-rows: 1
   :widths: 10 20 10 12 48

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - RW
     - 0x0018
     - N, the trim bypass, both override enables and RESTART
   * - 0x01
     - BAND_OVERRIDE
     - RW
     - 0x0000
     - Band used when BAND_OVERRIDE_EN is set
   * - 0x02
     - WORD_OVERRIDE
     - RW
     - 0x0200
     - Whole integral code used when WORD_OVERRIDE_EN is set
   * - 0x03
     - KP
     - RW
     - 0x003E
     - Proportional gain used when the trim is bypassed
   * - 0x04
     - KI
     - RW
     - 0x00F0
     - Integral gain used when the trim is bypassed
   * - 0x05
     - BIAS_WAIT
     - RW
     - 0x0040
     - Length of the bias wait in REF cycles
   * - 0x10
     - STATUS
     - RO
     - inputs
     - Sequencer state, lock and calibration status
   * - 0x11
     - BAND
     - RO
     - input
     - Band from the last band search, or its neighbour after the frequency lock's move
   * - 0x12
     - WORD
     - RO
     - input
     - Whole integral code
   * - 0x13
     - G_P
     - RO
     - input
     - Measured proportional DAC gain
   * - 0x14
     - G_I
     - RO
     - input
     - Measured integral DAC gain
   * - 0x15
     - KP_CODE
     - RO
     - input
     - Trimmed Kp
   * - 0x16
     - KI_CODE
     - RO
     - input
     - Trimmed Ki
   * - 0x17
     - COUNT
     - RO
     - input
     - Last frequency count

CONTROL (0x00)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 24 10 56

   * - Bits
     - Field
     - Reset
     - Description
   * - 4:0
     - RATIO
     - 24
     - Division ratio N. A value outside 12 to 24 leaves N unchanged, while the other fields of
       the same write still take effect.
   * - 8
     - TRIM_BYPASS
     - 0
     - Skip the trim and track with KP and KI instead of KP_CODE and KI_CODE
   * - 9
     - BAND_OVERRIDE_EN
     - 0
     - Skip band search and use BAND_OVERRIDE
   * - 10
     - WORD_OVERRIDE_EN
     - 0
     - Skip frequency lock and start acquisition from WORD_OVERRIDE
   * - 15
     - RESTART
     - 0
     - Writing 1 restarts calibration. The bit clears itself and always reads 0.

A write that changes N pulses ``ratio_changed`` for one cycle, and the sequencer restarts at band
search. Writing the current N again gives no pulse. RESTART also sends the sequencer back to band
search, and it clears the attempt count and CAL_FAIL, which is the way out of the parked state.
The dividers take ``m`` and ``s`` straight from N. For example, N = 24 gives M = 6 and S = 0, and
N = 17 gives M = 4 and S = 1.

Value registers
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Register
     - Bits
     - Reset
     - Format
   * - BAND_OVERRIDE
     - 3:0
     - 0
     - Band code, 0 the fastest and 15 the slowest
   * - WORD_OVERRIDE
     - 9:0
     - 512
     - Whole integral code, higher is faster
   * - KP
     - 7:0
     - 62
     - 4 integer and 4 fraction bits (62 is 3.875)
   * - KI
     - 15:0
     - 240
     - 16 fraction bits (240 is 0.00366)
   * - BIAS_WAIT
     - 15:0
     - 64
     - REF cycles with the bias filter bypassed after reset (64 is 0.256 µs)

STATUS (0x10)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - Bits
     - Field
     - Description
   * - 2:0
     - STATE
     - Sequencer state
   * - 4
     - LOCKED
     - Lock detected in TRACK
   * - 5
     - CAL_FAIL
     - Loop parked after three failed attempts in a row
   * - 9:8
     - CAL_CAUSE
     - Cause of the failure that parked the loop, valid while CAL_FAIL is set
   * - 13:12
     - ATTEMPTS
     - Failed attempts in a row since the last lock or restart

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - STATE
     - Name
     - Loop
   * - 0
     - BIAS_WAIT
     - Open, bias filter bypassed
   * - 1
     - BAND_SEARCH
     - Open, integral word at 512
   * - 2
     - FREQ_LOCK
     - Open, band fixed
   * - 3
     - ACQUIRE
     - Closed with gear
   * - 4
     - TRIM
     - Open, each DAC stepped in turn
   * - 5
     - TRACK
     - Closed, trimmed or written gains, lock detection enabled
   * - 6
     - PARKED
     - Open, DACs at mid code on the last band found

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - CAL_CAUSE
     - Failure
   * - 0
     - Frequency out of range (the ring cannot reach N times REF on the chosen band)
   * - 1
     - Acquire timeout
   * - 2
     - Trim failed
   * - 3
     - No lock within 1024 TRACK cycles

A frequency lock that ends on unary code 31 or 0 (whole code 1008 or 16, inside lock detection's
end zones) moves the band one step towards the target and runs again in the same attempt, while
STATE still reads FREQ_LOCK. If that band ends on its opposite end code, the loop closes on the
first band's end code. Any other end code, or a frequency out of range after the move, fails the
attempt with CAL_CAUSE 0. The band is not moved while BAND_OVERRIDE_EN is set.

Results
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Register
     - Bits
     - Format
   * - BAND
     - 3:0
     - Band code
   * - WORD
     - 9:0
     - Whole integral code, live
   * - G_P, G_I
     - 15:0
     - TDC LSBs per REF cycle per DAC code, 16 fraction bits
   * - KP_CODE
     - 7:0
     - Same format as KP
   * - KI_CODE
     - 15:0
     - Same format as KI
   * - COUNT
     - 11:0
     - Prescaler cycles over 64 REF cycles, modulo 4096

As an example, G_P = 0x0300 is 0.0117 LSB per cycle per code, and the trim then sets KP_CODE to
round(16 × 0.072 / 0.0117) = 98 (6.125). At N = 24 (M = 6) a ring on frequency counts
64 × 6 = 384 prescaler cycles (COUNT = 0x180).

Programming
-----------

Gains and overrides should be written before CONTROL, because a change of N restarts calibration
with whatever the other registers hold at that moment. For example, to run at 4.5 GHz (N = 18)
with the trim bypassed and Kp = 4.0:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Address
     - Data
     - Effect
   * - 0x03
     - 0x0040
     - KP = 4.0
   * - 0x00
     - 0x0112
     - N = 18 (M = 4, S = 2) and TRIM_BYPASS set, so ``ratio_changed`` pulses
   * - 0x10
     - read
     - STATE = 5 and LOCKED set once the loop has locked
