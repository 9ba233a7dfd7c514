A TDC mismatch draw's operating point did not converge
=====================================================

**What failed.** In the sign-off run of a306d9e (fresh clone, 2026-12-24, SPICE tree 42dd21c), the
tdc bench at ff_cold stopped on mismatch draw 26: its first probe run's operating point failed
through gmin and source stepping ("singular matrix" at the internal nodes of the gates held off
on the tap nodes), and the bench gave no static phase error or TDC step at that corner.

**Cause.** At REF low the hold latches have no single operating point, and the nominal's sits at
the metastable one (q0 at 0.35 V at ff_cold). From there, in some draws, the search ended in NaN
on every node. It was first blamed on the gates held off on the taps (source and drain at vdd),
whose internal nodes are held weakly, but by hand at ff_cold (2026-12-24) the same failure came
with those gates as PMOS held off (S/D at vss; draw 11, recovered without nodesets; the tdc bench
at 3e2c7b3 with only that change, uncommitted, SPICE tree e3a1781), with metal stubs of 0.0226 fF
in their place (draw 4; the tdc bench at 94f8bce, a commit not kept on main, SPICE tree ccac4a6),
and with no gate loads on the taps at all (draw 4's deck with those lines taken out). Without
mismatch the same deck converged.

**Attempts.** 10 Gohm on every node (6946cf5) ran draw 26 through by hand and made draw 7 fail in
the sign-off run. A run again without nodesets (938169f) recovered three runs by hand and not
draw 28. The stubs moved the nominal offset at ss_hot from +0.47 to +1.12 ps and the static
phase error there from 5.39 to 6.96 ps (by hand at 94f8bce, SPICE tree ccac4a6), so they were
not kept.

**Fix.** A probe whose operating point fails from the nominal's nodesets runs once more with the
nominal's operating point held as initial conditions (.ic): ngspice finds the devices' internal
nodes with every net held, and lets the nets go when the transient starts. On draw 28's deck,
which failed both ways, and on draws 26 and 7, the held start converged (by hand, 2026-12-24, on
the decks of the tdc bench at 938169f, SPICE tree 42dd21c). In the sign-off run of 29905aa (fresh
clone, 2026-12-24, SPICE tree 42dd21c) draws 26 and 28 at ff_cold went through the held rerun and
the bench read every corner. The gate loads stay as they were.
