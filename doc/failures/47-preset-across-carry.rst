Preset across a unary carry
===========================

**What failed.** In the sign-off run of 2026-12-20 (commit and SPICE tree not recorded; written down with a076050; schematic) the transistor loop did not settle
at ff_cold: the TDC code rose to +7 and the integral path had brought it back only to +6 by the
end of the 40 cycles.

**Cause.** The prerun read the ring at codes 544 and 560 and put the preset at 542.25, below the
unary carry between 543 and 544. Its line through 544 and 560 does not hold below the carry,
whose step is larger than a binary code's (finding L3). The code the loop then held, +6 to +7
with the proportional code at -39 to -46, puts the ring at 542 and 543 about two codes slow of
the preset.

**Fix.** The loop bench reads every code slope between two codes with no carry between them,
in the block of 32 codes that holds the estimate of the preset, and when the estimate lies
within four codes of a carry the prerun reads a third window at the code across it. The preset
then lies between the two whole codes whose frequencies enclose 6 GHz, on whichever side of the
carry that is, and dithers across the carry's own step when it falls there. The carries
themselves are the row ``idac_carry_monotonic`` and come with the trim.
