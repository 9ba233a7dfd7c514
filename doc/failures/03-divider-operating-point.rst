No operating point with restore and prescaler together
======================================================

**What failed.** Once the restore and the prescaler were in the same deck, the operating point
did not converge at node in.

**Cause.** With the clock at mid-rail the TSPC loops of the prescaler have no stable state.

**Fix.** The divider bench (``benches/divider.py``) skips the operating point with uic and
starts each restore from its own bias, found in a short run of the restore alone. The loop
bench instead finds the operating point without the divider and starts its transient from it
(``operating_point`` in ``hakea/loopdeck.py``), as note 17 describes.
