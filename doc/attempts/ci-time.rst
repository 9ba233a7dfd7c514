CI time
=======

The sign-off is CPU-bound on CI's eight cores, so its wall time follows its CPU time. The clean
clone's run at a3a16e9 used 716 CPU-minutes in 97.7 minutes. The target is 450 CPU-minutes and
70 minutes of wall time, with every row judged as before: the same rows, conditions, corners,
mismatch draws and seeds, and every figure within a stated tolerance of the run before. This
page keeps every cut that was tried, kept or not. The cuts that were kept, and the CPU time by
bench before and after them, are in the bring-up log (CI time).

Unless a line says otherwise, each run below is a bench by hand through ``signoff sim`` on
2026-12-21, on SPICE tree 3a73f75 (no circuit changed), while other runs shared the machine. Each
ran on a working tree between commits d7c36bf and fc06827, with the cut under test applied or not;
which of those commits each run started from was not recorded. Over that range the benches'
decks changed only by the cuts on this page. The kept cuts landed in 99dcc43 (gain bench), 8de13fb
(TDC), 53f21b7 (model bench), e3ee24a (idac bench), 5d78176 (divider and bias) and 953989a
(``.save`` lines). CPU seconds on a loaded machine read up to a third higher than on an idle one,
so each comparison ran its before and after under the same load or names the load.

Oscillator bench
----------------

The osc bench is the largest share: 24 conditions, each a band sweep (22,072 time points over
66 ns) and a step deck (46,035 points over 138 ns), every point held to the 3 ps maximum step.
Device evaluation takes 91% of ngspice's time, so only fewer points can help.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Shorter holds in the step deck (24 and 28 ns in place of 32)
     - Not kept. The ring still drifts about 1 ppm a nanosecond at the end of each hold (the
       bias filter), and most of the step error is that drift, so a shorter hold reads less
       error. The 32-code step at ss_hot, 125 °C, 0.735 V, R ×0.8 read 0.310, 0.334 and 0.359%
       at 24, 28 and 32 ns.
   * - Step deck at a 4.5 ps maximum step, crossings placed on a cubic, with a fall-back to
       3 ps
     - Not kept. Every run that rejected a time point aborted there, cutting the step by 8
       down to 1e-23 s. Runs at 4 to 6 ps aborted at ss_hot, -40 °C and at tt, and the fall-back
       at ss_hot, -40 °C cost 782 CPU-s against 693. A larger ``itl4`` or ``trtol`` and a deck
       without the supply network aborted alike, and gear at 6 ps aborted at two of three
       conditions. Looser tolerances changed the Newton iterations by 4% or less.
   * - Band sweep at 4.5 ps
     - Not kept. The highest band read 0.29% lower (10.831 to 10.800 GHz), outside 0.1%.
   * - Sweep and steps in one run
     - Not kept. It saves one operating point (about 1 s), and the two decks have different
       supplies.

Model bench
-----------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Integral DAC operating points straight to gmin stepping (``noopiter``)
     - Kept. Their CPU time fell from 664 to 246 s at tt and 684 to 274 s at ss_hot, and a few
       codes that had been up to 5 LSB off came right (failure note 54).
   * - Shorter settles in the tuning windows
     - Not kept. After each 256-code step the ring is still 100 to 145 ppm off 2.5 ns later,
       and 0.5 ns less settle before the proportional DAC's reading moved it by 1 to 2%.
   * - Four bands a tuning run in place of two
     - Not kept. It saves 4.8% of the tuning runs' points, but moved
       ``proportional_band15_khz`` by 0.8% and ``lock_time_us`` from 7.12 to 7.14.
   * - KLU
     - Not kept. The tuning deck's operating point failed.
   * - A numba port of the cold starts
     - Not made. The 432 cold starts take about 97 CPU-s a corner (0.11 ms a REF cycle in the
       logic's Python reference), so a port would save under 2% of the bench.

TDC bench
---------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The end codes in a short bench of their own (``tdc_ends``)
     - Kept. The planted lead/lag fault now reruns about 45 CPU-s a corner in place of the
       whole tdc bench.
   * - The offset search's runs start their operating point from the transfer run's
     - Kept. A draw's operating point takes 4 to 7 Newton iterations in place of about 625 of
       gmin stepping. The bench used 20 to 29% less CPU, and every figure and every draw's
       offset came out the same at all three corners (one draw at ss_hot within 0.001 ps).
   * - One transient a draw, with every bracketing round in it
     - Not kept. About 11% more, but ngspice would have to change the PWL sources within a run,
       and what precedes each round's first probe would change.
   * - Several draws in one ngspice process
     - Not kept. Start-up is about 1% of a run.

Loop bench
----------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Every whole-loop run at a 3 ps maximum step in place of 2 ps
     - Not kept. At tt the transistor run took 62,088 points against 86,933, with settling in
       10 cycles (10), power 1.426 mW (1.425), no count or sign error, spur -69.8 dBc (-71.7)
       and the sweep's gaps 0.0044 and 2.21% (0.0065 and 1.79%). At ss_hot it settled in 7
       cycles (7) with power 1.162 mW (1.162). At ff_cold the prerun aborted at 1.08 ns on a
       rejected time point, as the osc bench's decks do above 3 ps (figures in parentheses from
       the sign-off run before).

Divider and bias benches
------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The 3 GHz count at 3 ps in place of 1 ps
     - Kept. The counts are exact at every corner, and the settled prescaler and counter edges
       moved 0.4 to 1.07 ps on a 333 ps cycle. The run took 34 to 41 CPU-s in place of about
       100.
   * - The 6 GHz count at 2 or 3 ps
     - Not kept. The counts stayed exact, but ``div_edge_spread_ps`` moved by up to 0.12 ps at
       3 ps and 0.074 ps at 2 ps at ff_cold, over its 0.05 ps tolerance, and at 2 ps the run
       wrote rows with repeated time stamps at a code change.
   * - The bias start-up transient to 500 ns in place of 800 ns
     - Kept. Its waveform is the same to the last row, every condition settles inside the run
       (at most 129 ns), and ``ring_current_error_pct``, read over the run's last 200 ns in
       place of 400, moved by at most 0.016 points.

Planted faults
--------------

The proportional DAC's sign-rail fault used to fail the model bench's ``bandwidth_low``, so the
fault stage reran the whole model bench at every corner. The gain bench now measures only the
band that band search picks for 6 GHz, its proportional DAC and the TDC's thresholds, and runs
the model's trim and response at N = 24 (about 4 CPU-minutes a corner). The fault fails its row
``gain_bandwidth_low`` at every corner (1.63, 1.24 and 1.18 MHz at tt, ss_hot and ff_cold), and
the model bench's own rows are unchanged.
