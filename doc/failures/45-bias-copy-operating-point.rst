Oscillator operating point lost with the bias copy left on
==========================================================

**What failed.** With the first version of the 40 times bias copy, the osc bench at ff_cold,
-40 C, 0.665 V and R x1.2 found the sweep's operating point but not that of the step run (the
deck with the supply network). Gmin and source stepping both failed, and the same bench with the
earlier bias passed.

**Cause.** With en high the copy was off only at its NMOS gate. Npo, 160 fins with its gate on
pbias, stayed on and pulled bd to vdd, and the operating point started every unset node at 0 V,
far from that state. The earlier attempt with a 40 times copy lost the oscillator's operating
point at the same crossing.

**Fix.** In ``spice/bias.sp`` the copy's PMOS gate (po) is fed from pbias by a 2-fin NMOS while
en is low, and once en is high po and bd are held at vdd by 8-fin PMOS devices and nk at vss.
No node of the copy is then left to the solver. With 1-fin holds the step run passed at the
crossing but lost its operating point at tt. With 8 fins it passes at both.
