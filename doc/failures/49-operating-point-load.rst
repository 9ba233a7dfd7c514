Transistor run started at the running current, preset read at the held one
==========================================================================

**What failed.** The loop bench runs by hand on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1; schematic) started the transistor
run from an operating point that drew the prerun's running supply current, to stop pbias
relaxing after the start. At ff_cold the loop then held e = -2 with p = 13 for 15 cycles and
settled in 42 cycles, against 9 before and the specification's 32. At tt and ss_hot it settled
in 11 and 10 cycles, against 7 and 7.

**Cause.** The preset comes from the prerun, which still started from the operating point with
the ring held. The load moved pbias by 60 to 160 uV, so the transistor run's ring ran off the
preset by about 13 proportional codes at ff_cold, where Ki is smallest, and the integral path took
tens of cycles to take that up.

**Fix.** Taken back. The prerun and the transistor run start from the same kind of operating
point again. Starting both from the running state is the next candidate for the model's
agreement (``doc/attempts/model-agreement.rst``, attempt 4).
