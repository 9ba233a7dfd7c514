Phase integrator with no DC path
================================

**What failed.** The operating point of the settling run diverged, with the behavioural
divider's phase node at about 1e13 V.

**Cause.** The phase integrator is a current into 1 pF with only 1e15 ohm to ground
(``benches/behavioural/dco.inc``), which is no real DC path. At DC its whole current flows
through that resistor.

**Fix.** ``settling_deck`` in ``hakea/loopdeck.py`` holds that node at zero with ``.ic`` for
the operating point.
