The model's TDC thresholds read from the sweep's 2.5 ps brackets
================================================================

**What failed.** The model bench fitted the loop model with 16 TDC thresholds that were the
midpoints of the TDC bench's transfer sweep, 2.5 ps steps over ±30 ps, so each was known to
±1.25 ps, and levels the sweep did not reach were extrapolated by Delta. The committed fitted sets
read code widths of 4.94 to 9.98 ps around zero at tt (codes -4 to +4), 7.59 to 12.55 at ss_hot
and 2.48 to 7.56 at ff_cold: the sweep's step, not the circuit (design review M12). The loop's
gain in lock, its peaking, its limit cycles and the model agreement all turn on those widths.

**Cause.** Only the TDC bench's search for code zero bisected its two boundaries; every other
threshold kept the sweep's bracket. Bisecting the rest brought out three more effects. At ss_hot
a probe within a few tenths of a picosecond of a threshold leaves its sense amplifier deciding
late, and its hold latch was still moving at the bench's read time, 95 ps after REF's fall (the
logic reads it a whole REF phase later): such probes read no code, and the same probe read again
reads nothing again. The port lags the programmed offset by an amount that moves with the offset
(0.96 to 1.32 ps at ss_hot, the most near +25 ps), so a probe programmed by a run's mean lag
landed up to 0.3 ps from where it was asked and never entered the lower part of its bracket. A
first model bench at ss_hot with the plain bisection (commit 8179d56, SPICE tree 15b39d5) therefore failed, as it
must: six levels stayed bracketed to 0.27 to 0.50 ps after seven runs.

**Fix.** After the transfer sweep the model bench (``tdc_transfer``, with ``hakea/tdc.py``
``refine`` and ``split_probes``) bisects every boundary of codes -4 to +4 (ones levels 4 to 13)
to 0.25 ps: all levels in one short run a round, each run starting from the sweep run's operating
point with a warm-up cycle, at most seven runs; a level still wider than 0.25 ps fails the bench.
A level outside the sweep starts from three probes a sweep step apart around its estimate. Each
probe is read 180 ps after REF's fall, once settled and still 50 ps or more before the next
write, and the sweep's cycles are read again at that time to start the brackets; each probe is
programmed by the lag of the cycle read nearest to it; a probe that reads no code is stepped
beside, a quarter of 0.25 ps either side. Levels outside 4 to 13 keep the sweep's midpoints and
the extrapolation. The bench prints ``tdc_threshold_resolution_ps`` (the widest refined
bracket), the widths of codes -4 to +4 and ``tdc_width_min_ps``/``tdc_width_max_ps``, and the
fit file keeps ``tdc.resolution_s``. The gain and loop benches take the same thresholds.

Model bench run by hand at each corner on 2026-12-22, one after another, at commit 65204b3,
SPICE tree 15b39d5 (schematic):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Delta (sweep's slope, unchanged)
     - 6.9039 ps
     - 9.9884 ps
     - 5.1523 ps
   * - Resolution (widest bracket), runs, probes
     - 0.211 ps, 5, 46
     - 0.176 ps, 5, 53
     - 0.227 ps, 5, 40
   * - Widths of codes +4 to -4, refined
     - 7.03 7.49 6.87 7.52 5.47 7.81 7.32 6.29 6.25
     - 9.36 10.14 9.35 9.88 7.46 11.25 10.51 9.54 9.46
     - 5.46 5.58 5.32 5.55 4.65 5.33 5.62 4.75 4.63
   * - The same from the sweep (committed sets)
     - 6.90 7.52 4.94 7.51 5.04 9.98 7.49 5.02 7.51
     - 9.99 9.99 10.03 9.98 7.59 12.55 10.17 9.99 9.99
     - 4.99 4.97 5.03 5.01 5.08 4.89 7.56 2.48 5.09
   * - Bandwidth, least and greatest
     - 3.908 and 4.127 MHz
     - 3.987 and 4.179 MHz
     - 3.884 and 4.079 MHz
   * - Peaking
     - 0.831 dB
     - 0.727 dB
     - 0.923 dB
   * - Cold start, slowest
     - 7.172 µs
     - 7.884 µs
     - 7.356 µs
   * - Jitter (estimate)
     - 3.142 ps
     - 2.803 ps
     - 3.429 ps
   * - ngspice CPU of the bisection (transfer sweep)
     - 83.6 s (50.3 s)
     - 108.3 s (40.3 s)
     - 81.4 s (55.2 s)

The runs are in ``/tmp/m12/model-tt``, ``model-ss_hot`` and ``model-ff_cold`` and their fitted sets
are now ``tests/cases/fit_*.json``. Around zero the refined widths run 5.47 to 7.81 ps at tt
(mean 6.89), 7.46 to 11.25 at ss_hot (9.66) and 4.63 to 5.62 at ff_cold (5.21). The CPU times are
the runs' decks run again one at a time on the same host, with another corner's bench beside
them; the bench's own timer lines read 124, 113 and 93 s of wall time for the bisection. The gain
bench at tt (same commit, ``/tmp/m12/gain-tt``), which counts its ngspice CPU time run by run, took
145.2 s for the transfer sweep and the bisection together, 250.9 s in all, and read the same
resolution (0.211 ps), 4.027 MHz and 0.81 dB. Every ``.ci/run`` calls the bisection once a corner
in each of the model, gain and loop benches, and again in the gain bench's fault, so it adds
about 12 runs of 80 to 110 s, some 18 CPU-minutes. The first bisection at tt (commit 8179d56, reads at 95 ps, mean lag)
gave the same thresholds within 0.06 ps. The limit cycles of the noiseless model move with the
thresholds (1.20 to 1.45 ps at tt, N = 12, between those two runs), so the jitter figure moves by
0.1 ps as well.
