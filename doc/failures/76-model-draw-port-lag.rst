A TDC draw's ports lagged its first programme by more than 1 ps
==============================================================

**What failed.** The model bench at ss_hot by hand at 913d893 (SPICE tree 42dd21c, 2026-12-24),
whose model reads the proportional DAC bit by bit and leaves the TDC's draws as on main, stopped
on the eighth TDC mismatch draw with ``the probe at -14.391 ps read a port offset of -15.47 ps``.

**Cause.** A draw's first bisection round is programmed from the nominal TDC's port lag. The REF
buffer's mismatch moves the draw's own lag, and with the logic's 10 fF clock load on ``ref`` the
buffer's edge is slower, so the move grew. Draw 8 landed 1.08 ps from the offset asked, against
the 1 ps that the probe check allowed. Each later round is programmed from the draw's own runs.

**Fix.** The draws' probe check allows 2 ps (``DRAW_TOLERANCE`` in the model bench). Each probe
still counts at the offset read at the ports, so the bisection is as exact as before, and a test
covers a first round 1.5 ps off either way and one 2.5 ps off, which fails.
