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

Second round, with the noise estimate
-------------------------------------

The clean-clone run of 424c26a took 608.9 CPU-minutes, over the 600 that the sign-off must keep,
and a host 16% slower took 704.7 for the same work. The model bench is not cut in this round, so
the other benches would have to come down by about 100 CPU-minutes, to 500 or less on this
machine. Each run below is one bench at one corner or condition by hand through ``signoff sim``
on 2026-12-22, on the code of b86871d with the cut under test applied or not, SPICE tree 15b39d5.
Other runs shared the machine (load 1 to 9 on its 8 cores), so CPU seconds are compared only
between a before and an after that ran side by side, the before from an export of b86871d. The
time points of a deck do not depend on the load and are given where they count.

Oscillator bench
~~~~~~~~~~~~~~~~

The supply step's hold feeds only ``supply_pushing_pct_per_10mv`` and
``supply_jitter_ps_per_mv``, which no row reads. Both were to stay within ±5% of the 32 ns
reading, and every other figure of the bench was to stay the same. Every run below gave the band,
duty, prescaler, step and resolution figures of the 32 ns run to the last digit, because the
waveform before the supply step does not change.

.. list-table:: Supply pushing in % per 10 mV against the hold, read from the 32 ns runs' own waveforms
   :header-rows: 1

   * - Condition
     - 12 ns
     - 20 ns
     - 24 ns
     - 28 ns
     - 32 ns
   * - ss_hot, 125 °C, 0.735 V, R ×0.8
     - 0.797 (-3.2%)
     - 0.807 (-2.1%)
     - 0.813 (-1.4%)
     - 0.818 (-0.7%)
     - 0.824
   * - ff_cold, -40 °C, 0.665 V, R ×1.2
     - 0.367 (-5.3%)
     - 0.375 (-3.3%)
     - 0.379 (-2.2%)
     - 0.383 (-1.2%)
     - 0.388
   * - ff_cold, -40 °C, 0.735 V, R ×0.8
     - 0.374 (-12.4%)
     - 0.396 (-7.4%)
     - 0.407 (-4.9%)
     - 0.417 (-2.5%)
     - 0.428
   * - ff_cold, -40 °C, 0.665 V, R ×0.8
     - 0.398 (-14.7%)
     - 0.425 (-8.8%)
     - 0.439 (-5.8%)
     - 0.453 (-2.9%)
     - 0.466
   * - tt, -40 °C, 0.735 V, R ×0.8
     - 0.421 (-10.3%)
     - 0.440 (-6.2%)
     - 0.450 (-4.1%)
     - 0.460 (-2.1%)
     - 0.470

Before 8 ns the reading swings with the supply network's ringing. After it the ring creeps by
0.001 to 0.0034% per 10 mV a nanosecond as the bias filter follows the supply, fastest at R ×0.8,
so the 32 ns figure holds a large share of that creep at -40 °C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Supply step read after a 12 ns hold
     - Not kept. Side by side at ss_hot, 125 °C, 0.735 V, R ×0.8 the step deck took 39,368
       time points in place of 46,035 and 325 in place of 364 CPU-s (the bench 489.0 against
       535.9), and at ff_cold, -40 °C, 0.665 V, R ×1.2 304 in place of 342 (467.1 against
       511.4), about 22 CPU-minutes over the 24 conditions. The pushing and the supply jitter
       read 3.2% lower at the first condition, 5.3% lower at the second (0.367 against 0.388,
       and 4.09 against 4.32 ps per mV) and up to 14.7% lower at the others in the table.
   * - Supply step read after a 24 ns hold
     - Not kept. Read from the waveforms, the pushing falls by 5.8% at ff_cold, -40 °C, 0.665 V,
       R ×0.8.
   * - Supply step read after a 28 ns hold
     - Kept, in 0c5fcbb. Side by side at ff_cold, -40 °C, 0.665 V, R ×0.8 the step deck took 44,702 time
       points in place of 46,035 and 260 in place of 263 CPU-s (the bench 383.0 against 385.6,
       load near 4). The pushing read 0.4526 against 0.4662 (-2.9%) and the supply jitter 5.046
       against 5.197 ps per mV (-2.9%), and at most 2.9% lower at the other four conditions. At
       2.9% of each step deck it saves about 4 CPU-minutes over the 24 conditions.
   * - Band sweep read over a shorter part of each window
     - Not tried. Read from the ss_hot, 125 °C, 0.735 V, R ×0.8 sweep's own waveform, 80% of
       each read window moved band 7's code-0 reading by 0.10% and 60% by 0.22%, against the
       ±0.1% of the band rows. At slow conditions the windows hold only the 1.7 periods they are
       sized for.

TDC bench
~~~~~~~~~

At tt the bench took 866.5 CPU-s in 68 ngspice runs: the transfer sweep, three rounds of the
nominal offset search and exactly two rounds for each of the 32 draws. A probe run holds 713 time
points over 1.21 ns, 77% of its steps at the 2 ps limit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The draws' probe runs at a 3 ps maximum step, the transfer and the nominal search kept at
       2 ps so that every draw probes the same offsets
     - Not kept. The bench took 420.6 CPU-s (a lighter load than the 2 ps run's, so not side by
       side), but the draws' offsets moved by up to 1.38 ps (draw 5: -0.248 to -1.625 ps), and
       ``static_error_3sigma_ps`` read 5.428 in place of 5.929 against a tolerance of 0.05 ps
       (sigma 1.267 in place of 1.456). ``delta_ps`` stayed 6.904.

Loop bench and the rest
~~~~~~~~~~~~~~~~~~~~~~~

At tt with ``-D loop_cycles=4`` the loop bench spent about 617 CPU-s before its transistor run:
the setting search 105 s in seven runs, the rest sweep 26 s, the gain sweep 58 s, the TDC's
transfer 41 s and the prerun 381 s (20,322 time points at the 2 ps limit), with the integral DAC
currents and the rest points about 5 s. The setting search's last two runs each moved the code by
one. A looser tolerance would save one or two runs (13 s each), but the slope codes come from the
searched code, so any change in it moves the codes of the rest sweep and the level that every
later run starts from, and with it every loop figure, whose sweep gaps are held to 0.001 and 0.01
points. A shorter prerun window would move the same gaps. Neither was tried.

The divider bench at tt took 341.2 CPU-s: 260 s for the 6 GHz count at 1 ps, 52 s for the 3 GHz
count, 20 s for five buffer runs and 8 s for the prescaler at 32 GHz, which it passed, so the
bisection did not run. The 6 GHz count's step was tried before (above). The gain bench at tt took
182.3 CPU-s: 33.6 s for the band reading, 85.7 s for the tuning run and 54.5 s for the TDC's
transfer, the last two being the model bench's own code. Neither has a cut left that keeps its
figures.

Third round
-----------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The kicks at 2 ps, every frozen deck started from the transient's own nodes
     - Kept (failure note 57 closed). The ISF decks took 105 to 109 CPU-s in place of 213 at tt,
       N = 24, with the jitter row within 0.02% of the 1 ps runs at the three corners.
   * - The niced benches share one ngspice slot a core (``HAKEA_SPICE_SLOTS``, set by the
       Makefile's signoff target), so that about eight background runs share the cores in
       place of some thirty
     - Kept. The decks and figures do not change: the idac bench at tt with one slot gave every
       figure of the run without slots (runs by hand side by side on 2026-12-23, on the tree that
       was then committed as a3757e6, SPICE tree 15b39d5). In the
       clean-clone run of 2d14c56 the osc, tdc, divider, bias and idac benches took 4 to 22%
       less CPU than in the run of 424c26a, and the whole run 586.7 CPU-minutes and 78.5
       minutes. How much of that the slots made, against the machine's own spread, was not
       measured apart.

Fourth round
------------

The model bench's TDC mismatch draws (design review M8) add about 5 CPU-minutes a corner by hand,
which would have put the run of 2d14c56 near 605 CPU-minutes. Before cutting any figure, the
charge for sharing a core was measured. One TDC probe deck of the model bench (the first round of
draw 1 at tt, written by the model bench at 8a5eb14, SPICE tree 15b39d5, 2026-12-23) was run by
hand from copies in separate folders, while a flow run used
two more threads.

.. list-table:: CPU seconds of one probe deck, by how many copies ran at once
   :header-rows: 1

   * - Copies at once
     - CPU-s of each
   * - 1
     - 13.43 and 13.64
   * - 4
     - 12.55 to 13.08
   * - 6
     - 12.51 to 14.19
   * - 8, with the flow's two threads
     - 15.67 to 17.75

Up to the core count the charge does not change, and past it each run pays for its caches
refilling after every switch. In CI the loop's runs, at normal priority, came on top of the eight
background slots, and in the loop's first minutes each corner runs three at once, so the cores
held eleven to seventeen runs for most of the first hour.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The loop bench's runs count against the slots: each marks itself in the slot folder while
       it runs, and a background run takes only a slot below the count less the marked runs
       (``hakea/spice.py``, ``foreground`` and ``slot``)
     - Kept, in 1b16972. The decks and figures do not change. The clean-clone run of aec53b5
       (2026-12-23, SPICE tree 15b39d5) took 46.4 minutes and 346.8 CPU-minutes, against 78.5
       and 586.7 for 2d14c56, with the TDC draws added, and every bench but the model took 20 to
       59% less CPU time (the table by bench is in the bring-up log, CI time). The figures of the
       model bench's rows equal those of the runs by hand at the same commits.
