False count error for N = 22 in the divider bench
=================================================

**What failed.** At ss_hot and ff_cold the divider bench read 21 for N = 22.

**Cause.** The code change fell 0.35 to 0.6 input cycles before the edge at which mc is
sampled, so the first interval that the bench counted ran partly on the old code. This was a
fault in the bench, not in the design.

**Fix.** The count now starts from the first div edge at least 2 input cycles after the change
(``GUARD_CYCLES`` in ``benches/divider.py``, applied by ``window_counts`` in
``hakea/divider.py``).
