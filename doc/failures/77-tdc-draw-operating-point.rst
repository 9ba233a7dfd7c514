A TDC mismatch draw's operating point did not converge
=====================================================

**What failed.** In the sign-off run of a306d9e (fresh clone, 2026-12-24, SPICE tree 42dd21c), the
tdc bench at ff_cold stopped on mismatch draw 26: its first probe run's operating point failed
through gmin and source stepping ("singular matrix" at the internal nodes of the off gate loads'
devices), and the bench gave no static phase error or TDC step at that corner.

**Cause.** The off gate loads on the tap nodes have source and drain both at vdd, so their
devices' internal nodes are held only weakly. The 1 Tohm from every node to ground (rshunt) had
been enough for every draw before those loads.

**Fix, not yet found.** 10 Gohm on every node ran draw 26 through by hand, but in the sign-off
run of 6946cf5 it made draw 7 fail instead. The tdc bench now keeps 1 Tohm and runs a probe once
more without the nominal's nodesets when its operating point fails. By hand at ff_cold (2026-12-24,
SPICE tree 42dd21c) that recovered three runs, and draw 28 still failed without nodesets. The
off gate loads hold their devices' internal nodes only weakly, so the cause is in the circuit's
loads and stays open (``tdc_draw_operating_point`` in ``signoff/pending``).
