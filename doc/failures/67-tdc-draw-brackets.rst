The TDC's mismatch draws were bisected with the nominal TDC's port lag
=====================================================================

**What failed.** The model bench draws the TDC's mismatch itself (design review M8): each of
eight draws puts the TDC bench's mismatch on every device of the TDC and the REF buffer from a
fixed seed and bisects the boundaries of codes -1 to +1 (ones levels 7 to 10) to 0.25 ps, with
no sweep of its own. The first run at tt (working tree of 79a5615, SPICE tree 15b39d5) failed:
after seven runs draw 1's levels 7 and 10 were still bracketed to 0.39 and 0.43 ps. Once its own
probes were used the next run at ss_hot (8a5eb14, SPICE tree 15b39d5) failed too, with draw 8's level 9 bracketed to
0.277 ps after seven runs.

**Cause.** Each probe was programmed with the port lag of the nominal TDC's nearest cycle. A
draw's REF buffer and input loads lag differently, and the lag also moves by about 0.25 ps with
the probe before it: a draw's later runs hold one probe a level, 8 ps apart, where the sweep's
cycles were 2.5 ps apart. The probes landed about 0.26 ps low, outside the part of the bracket
they were meant for, run after run. Near a threshold the lag still moves by up to 0.12 ps from
one run to the next at ss_hot, so a probe can still land outside once.

**Fix.** After its first run a draw programmes each probe by the lag of its own last run's
nearest cycle, and it gets nine runs in place of the nominal search's seven (``tdc_draw`` and
``DRAW_ROUNDS`` in ``benches/model.py``). At tt the draws then took 4 to 6 runs and 24 to 32
probes each, with no unreadable probe.
