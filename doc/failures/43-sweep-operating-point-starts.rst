Oscillator sweep lost its operating point at ff_cold's own condition
====================================================================

**What failed.** In the sign-off run the osc bench found no operating point at ff_cold, -40 C,
0.735 V and R x0.8 ("trouble with node xdco.nbias"), so every osc row lacked that condition.

**Cause.** The sweep held all three ring nodes at 0 V with the new bias copy, whose gate and drain
nodes are held at vdd once en is high, and Newton did not find that state from the nodeset. A
nodeset of those two nodes at vdd mended that condition but lost the step deck's operating point
at ff_cold, -40 C, 0.735 V and R x1.2, which converged without it.

**Fix.** ``hakea/dco.py`` tries three starts in turn while the operating point fails: the usual
one, the same with the bias copy's nodes at vdd, and n1 alone held low. Operating points of
all 47 sweep and step decks of the sign-off run converged from the first start but for the
failing sweep, which converged from the second. The osc bench run by hand (commit and SPICE tree not recorded; written down with 1eb91c7) on that condition's
netlist then gave every figure (lowest 2.05 GHz, highest 12.57 GHz, overlap 50.4%, step error
0.17%).
