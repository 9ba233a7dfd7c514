A TDC mismatch draw's operating point did not converge
=====================================================

**What failed.** In the sign-off run of a306d9e (fresh clone, 2026-12-24, SPICE tree 42dd21c), the
tdc bench at ff_cold stopped on mismatch draw 26: its first probe run's operating point failed
through gmin and source stepping ("singular matrix" at the internal nodes of the off gate loads'
devices), and the bench gave no static phase error or TDC step at that corner.

**Cause.** The off gate loads on the tap nodes have source and drain both at vdd, so their
devices' internal nodes are held only weakly. The 1 Tohm from every node to ground (rshunt) had
been enough for every draw before those loads.

**Fix.** The tdc bench's decks carry 10 Gohm on every node (7 pA at vdd, against the taps'
microamperes). By hand on that deck, 10 Gohm ran it through, and so did the same deck with no
nodesets. The charge tolerance stays, because the transient stalls it cures are another fault.
