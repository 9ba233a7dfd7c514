Loop bring-up
=============

We closed the loop on behavioural blocks first, then brought the transistor blocks in, and kept
the result of each step here. Every figure names the run that made it. All runs are schematic
runs on this machine (8 cores, shared with other runs, so the times are upper bounds).

Step 1: behavioural loop
------------------------

``benches/loop_behavioural.py`` closes the loop in ngspice with a behavioural ring and
divide-by-24, a behavioural 16-tap TDC (Delta = 6.5 ps) and the loop logic co-simulated in Icarus
through ``d_cosim``. The ring's gains are set to the plan's sizes (integral LSB 0.05% of f,
proportional LSB 30 ppm), so Kp and Ki follow from G = 0.072 and Ki/Kp = 1/64.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - settle_cycles
     - CPU
   * - ``loop_behavioural.py --corner tt``
     - +30 ps
     - 13
     - 35 s
   * - ``loop_behavioural.py --corner tt --step -30``
     - -30 ps
     - 13
     - 35 s

A 100 ps step drives the TDC to its end codes, where ``lead`` takes over, and the loop recovers.
The deck stays in the repository as the behavioural reference for the fallback below.

Step 2: timing the transistor deck
----------------------------------

Before the 40-cycle transistor run was built, a 2 ns slice of the assembled closed loop (every
block on transistors, 760 FinFETs, the logic co-simulated, trap with a 1 ps maximum step) was
timed at each corner. The slice script has since been retired, because the loop bench now runs
the whole 40-cycle deck and reports its own cost.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points
     - Iterations
     - Seconds
     - Seconds per point
     - Projected minutes for 40 cycles
   * - tt
     - 2034
     - 6297
     - 38.7
     - 0.0190
     - 55.5
   * - ss_hot
     - 2034
     - 6185
     - 29.4
     - 0.0145
     - 42.2
   * - ff_cold
     - 2037
     - 6478
     - 39.1
     - 0.0192
     - 56.1

An OSDI BSIM-CMG device costs about 8 us for each Newton iteration, and the TDC, 449 devices
then (533 now), was more than half of the deck.

Step 3: start-up tails
----------------------

The first sign-off run's gain ramps left the TDC's range at every corner. Three causes were found
and mended, each with a note in ``doc/failures/``.

* The idac's cascode gate held 1 pF on a 1-fin diode, a time constant near 8 ns, and the ring's
  start kicked it (note 36). It is now a 3-fin diode at 36 uA with 0.1 pF.
* The operating point was taken with the ring balanced, so the off band and proportional DAC
  capacitors started charged and were pumped for tens of nanoseconds (note 39). Every run now
  starts with the ring's nodes at 0 V. In a copy of the sweep deck held at band 2, code 640,
  the ring then read 5.9970 GHz over its first 2 ns and 5.9961 GHz from 3 ns on, where it had
  drifted from 6.0098 to 5.9973 GHz over 23 ns before.
* The mirror gate pbias sits on 100 pF behind 5 kohm and keeps its starting level through any of
  these runs. The sweep's own operating point put it 0.44 mV from the loop's, which read the ring
  0.26% fast. The loop bench's sweep now starts from the loop's rest state.

Step 4: preset and gains
------------------------

The loop bench finds the band and integral code for 6 GHz with the oscillator sweep and takes the
operating point of the whole loop at rest. One sweep from that rest state moves the code to the
loop's own 6 GHz. A short open-loop run of the whole loop at the slope codes then reads its
running supply current over two reference periods. The rest state holds the ring's nodes still
and draws more than the running loop (55 µA at ss_hot, 92 µA at tt, 222 µA at ff_cold), so every
later run starts from an operating point solved with the supply source moved by the difference's
drop across the supply network. The start of a run also moves vdd - pbias by 20 to 28 µV with
its own charge on the filter, which the same short run reads, so pbias and the filter's other
node start lower by that much. The on-chip supply and pbias then start at their running levels,
and pbias moves by a fraction of a microvolt over the transistor run instead of relaxing through
its 100 pF filter (row ``pbias_drift``). Then a sweep through the loop's supply network from the rest
state, the TDC's transfer sweep and one open-loop prerun of the whole loop run side by side, all
at the whole loop's maximum step (1 ps until 2026-12-21, 2 ps since).
The sweep's code slopes and the TDC's Delta give g_I and g_P, and so Kp = 0.072/g_P and
Ki = (0.072/64)/g_I. The prerun reads the ring from DIV's period at the code and 16 codes higher
and sets the preset's fraction. In the run by hand at tt (``signoff sim signoff/hakea.toml loop
--corner tt -D loop_cycles=2``, 2026-12-20 (commit and SPICE tree not recorded; written down with 1c6adfa), schematic):

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
   * - Setting search, then from the rest state
     - band 2, code 643, read 5.98967 GHz from the rest state, so code 649
   * - Oscillator sweep at code 649
     - 6.00074 GHz, 1.8483 MHz a code, -118.5 kHz a proportional code
   * - Delta
     - 6.904 ps
   * - g_I, g_P
     - 0.1785, 0.01145
   * - Kp, Ki as held by the logic
     - 6.3125, 0.006302
   * - Prerun at code 649
     - 6.00083 GHz, 1.8683 MHz a code, 40,569 points, 637 s
   * - Gap between sweep and prerun
     - 0.0014% in frequency, 1.07% in code slope
   * - Preset with its fraction
     - 648.558 (137.6 ppm above 6 GHz at code 649)

Before the sweep started from the loop's rest state and read each setting a reference cycle after
its change, it read the ring 0.26% fast and its code slope 4.7% low at tt, and 7.4% low at ss_hot.
The first setting follows the start and no code change, so it is read 10 ns after the start, once
the off band capacitors' plates have left the rest state's 0 V. Read after 4 ns it put the slope
7% low at ss_hot (failure note 58).

Step 5: settling run, behavioural ring (``make settle``)
--------------------------------------------------------

``make settle`` runs the loop bench with ``-D loop_run=settle``: the ring and divide-by-24 are
behavioural, fitted to the prerun at the corner, and the REF buffer, the TDC and the supply
network are on transistors with the logic co-simulated. At tt the step read -4 codes against a
resting code of +1, and the loop settled to one code in 12 cycles (``behavioural_settle_cycles =
12``, 165,176 points, 18.5 minutes).

Open-loop gain ramps (``make ramps``)
-------------------------------------

``make ramps`` runs the loop bench with ``-D loop_run=ramps``. After the same preset and gains as
above it holds the whole loop open at the whole code nearest the preset (649 at tt), steps the
integral DAC by +2 and -2 codes and the proportional DAC by +30 codes just after the aligned edge,
and fits a line to 26 TDC codes of each ramp. At tt (2026-12-20 (commit and SPICE tree not recorded; written down with 5d00665), three ramps side by side, 2 ps
steps, 1,140 to 1,175 s each):

.. list-table::
   :header-rows: 1

   * - Ramp
     - LSB a cycle
     - Residual (LSB)
   * - integral +2
     - -0.404
     - 0.31
   * - integral -2
     - +0.309
     - 0.30
   * - proportional +30
     - +0.378
     - 0.30

Taking off the preset's own drift (-0.047 LSB a cycle), the ramps give g_I = 0.1782 and
g_P = 0.01418 LSB a cycle a code. The sweep of that run, which still read each setting 0.7 ns
after its change at 3 ps steps, gave g_I = 0.1772 (0.6% below the ramps) and g_P = 0.01158
(18% below). The sweep as it now stands gave g_I = 0.1785 and g_P = 0.01145 at tt. The sweep reads the proportional DAC from -32 to +32 codes, across both
of its banks, while the ramp adds load with the add bank alone, whose steps are larger. The
loop's proportional gain for positive codes is therefore about 22% above its aim of 0.072. The
trim will read each bank around the lock word.

Step 6: every block on transistors
----------------------------------

The transistor run starts in lock from the loop's rest state, with two free-running REF cycles,
and puts the 30 ps step on the first aligned REF edge. The co-simulation wrapper holds the
preset's codes from time 0. Before it did, the integral DAC sat at code 0 until REF's first edge
and DIV came 240 ps late, so the first full run at tt read the late end code in all 40 cycles.

The sign-off run of 2026-12-20 (commit and SPICE tree not recorded; written down with d37cf3f) (``.ci/run`` in a fresh clone, every bench at every corner) gave:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
   * - Band, prerun code, preset
     - 2, 649, 648.558
     - 0, 259, 258.680
     - 4, 544, 542.249
   * - Delta (ps)
     - 6.904
     - 9.988
     - 5.152
   * - Kp, Ki
     - 6.3125, 0.006302
     - 6.6875, 0.007507
     - 6.5, 0.004196
   * - Gap between sweep and prerun, frequency and slope
     - 0.0014%, 1.07%
     - 0.0039%, 5.11%
     - 0.010%, 0.05%
   * - settle_cycles
     - 7
     - 42 (not settled)
     - 42 (not settled)
   * - spur_dbc
     - -77.2
     - -77.4
     - -64.0
   * - power_mw
     - 1.45
     - 0.95
     - 1.91
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - Prerun (points, seconds)
     - 40,569, 671
     - 40,569, 671
     - 40,569, 711
   * - Transistor run (points, iterations, minutes)
     - 173,604, 538,933, 47.6
     - 173,609, 525,966, 46.8
     - 173,484, 551,614, 48.3

At tt the step read -3 codes and the code stayed within one LSB from cycle 7, and at 0 from
cycle 13. At ss_hot the code held -2 for 22 cycles and then -3: the ring ran fast of the preset
by a growing amount, which matches the slow settling at 125 °C that the sweep's slope row shows
(``doc/attempts/sweep-slope-gap.rst``). At ff_cold the preset, 542.25, lies below the unary carry
at code 544, while the prerun's slope came from codes 544 to 560. The carry's step is larger than
the binary codes' (finding L3), so the ring ran slow, the code rose to +7, and the integral path
had brought it back only to +6 by the end of the run.

Both faults were mended (failure notes 46 and 47): the band capacitors' lower plates have
keepers to ground, every run of the loop starts with the ring's nodes held at their running
mean, and the code slopes are read between two unary carries. The loop bench run by hand at each
corner on 2026-12-20 (commit and SPICE tree not recorded; written down with a076050) (``signoff sim signoff/hakea.toml loop --corner C``, 40 cycles, schematic)
then gave:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
   * - Band, slope codes, preset
     - 2, 623 and 639, 629.340
     - 0, 226 and 242, 229.134
     - 4, 527 and 543, 533.484
   * - Kp, Ki
     - 6.25, 0.006409
     - 6.3125, 0.008163
     - 6.4375, 0.004181
   * - Gap between sweep and prerun, frequency and slope
     - 0.0023%, 3.44%
     - 0.036%, 8.47%
     - 0.014%, 0.66%
   * - settle_cycles
     - 7
     - 7
     - 9
   * - spur_dbc
     - -69.0
     - -74.6
     - -73.4
   * - power_mw
     - 1.44
     - 0.93
     - 1.91
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - Prerun (points, seconds)
     - 40,570, 647
     - 40,573, 672
     - 40,570, 668
   * - Transistor run (points, iterations, minutes)
     - 173,120, 537,326, 44.8
     - 173,132, 524,849, 43.6
     - 173,123, 549,435, 45.1

The run's analysis stopped on a time point that ngspice wrote twice; the figures are that
analysis run again on each run's own files after the fix, with no simulation rerun
(``doc/attempts/lock-corners.rst``). The slope gap at ss_hot stays open in ``signoff/pending``.

Step 7: the loop model
----------------------

The model bench (``signoff sim signoff/hakea.toml model --corner C``) first ran by hand at tt and
ff_cold on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1) with the integral DAC of current cells. It measured its blocks in 5.9 and
9.4 minutes with four ngspice jobs at a time (the tuning runs take most of it), and the model
itself then took 4 to 5 s. With the DAC's nominal steps the trimmed loop gave 3.82 to 3.98 MHz at
tt and 3.52 to 3.70 MHz at ff_cold. But the trim failed wherever the lock word sat beside a carry
far from one LSB: with the worst mismatch draw at 8 of 13 ratios at tt and at all of them at
ff_cold, and with the nominal steps at N = 15 at ff_cold. An MSB change at 6 GHz with the unary
carry 3σ off (50 and 57 LSB) drove the TDC to its end code.

The integral DAC was then rebuilt with resistor cells (``doc/attempts/idac-carries.rst``, attempt
3), and every bench that it touches ran by hand at each corner on the same day: the idac bench
(least carry 0.36, 0.49 and 0.27 LSB at tt, ss_hot and ff_cold; every step 0.77 to 1.29 LSB in
the draw's own LSB), the osc bench at all 8 conditions of each corner, the bias bench, the loop
bench, and the model bench. The model now trims at every N with both draws, and gives 3.53 to
4.08 MHz of bandwidth and at most 0.99 dB of peaking over the three corners (datasheet, Loop
model).

With the DAC of resistor cells the loop bench gave, at tt, ss_hot and ff_cold: settling in 9, 7
and 14 cycles, a spur of -79.6, -78.6 and -75.2 dBc, 1.43, 1.16 and 1.88 mW, no count or sign
error, the sweep within 0.0066, 0.026 and 0.0093% of the prerun in frequency and 1.80, 1.52 and
0.57% in code slope, and transistor runs of 56.2, 55.8 and 57.8 minutes (173,220 to 173,274
points) with up to nine other ngspice jobs beside them. The model beside each run agreed within
14.5, 46.7 and 3.8% (``doc/attempts/model-agreement.rst``).

The model bench takes the TDC's 16 thresholds from the TDC bench's transfer sweep (2.5 ps steps
over ±30 ps), and since 2026-12-22 bisects the ten that the loop reads in lock and in its trim
(both sides of codes -4 to +4) to 0.25 ps in up to seven short runs, each probe read once settled;
it prints ``tdc_threshold_resolution_ps`` (0.211, 0.176 and 0.227 ps at tt, ss_hot and ff_cold)
and the codes' widths (failure note 64).

``make model-speed`` times the model against the behavioural ngspice settling run over the same
40 reference cycles. On 2026-12-21 at tt the settling run took 1,464 s (165,185 points) and the
model 87 µs once compiled, 3.2 s with numba's compile on the first call, so the model is
1.7 × 10\ :sup:`7` times faster (465 times with the compile).

Step 8: the loop's logic
------------------------

The rest of the logic went in one module a file, each with a Python reference held against
Icarus vector for vector: the prescaler cycle count and its synchroniser, the 64-cycle frequency
count, band search, frequency lock, the gain trim, lock detection, the register block and the
sequencer, under ``dpll_logic``. ``hakea/plant.py`` steps the fitted analog side one REF cycle at
a time, and ``hakea/coldstart.py`` closes the Python logic around it from reset to lock.

The first cold starts through the whole sequence (model, ``hakea/coldstart.py`` on the tt fitted
set of tests/cases, runs by hand of 2026-12-21 (commit and SPICE tree not recorded; written down with a3a16e9)) took 2,850 to 3,230 cycles (11.4 to 12.9 us),
2,070 to 2,220 of them in the trim. It doubled each DAC's step from 1 with full up and
down ramps at every step, and the proportional DAC needs a step of about 32, so most of the time
went on ramps too flat to use. The held whole word also left up to half a code of drift, which
failed the integral ramps as too steep at high g_I. The trim now holds the lock word with its
fraction through a dither of its own, starts the proportional step at 16 times the integral one,
abandons a step as soon as its ramp is plainly too flat or too steep, and moves the held word by
the measured drift before the proportional ramps (failure note 52). Over 432 starts a corner on
the fitted sets of tests/cases (model, runs by hand of 2026-12-21 (commit and SPICE tree not recorded; written down with a3a16e9)) the slowest start then took 1,780 cycles at tt, 2,105 at
ss_hot and 1,976 at ff_cold (7.1, 8.4 and 7.9 us).

The logic bench's case that drifts the band until the integral word reaches its top end then
found that band search, after the loss of lock, picked the same band again: at the top of the
range the bands are about 15% apart, so its mid code was about as far below the target as the
next band's was above, frequency lock ended on unary code 31 and the loop tracked inside lock
detection's end zone, never locked, and parked after three attempts. A frequency lock that ends
on an end code now moves the band one step and locks again in the same attempt (failure note 53). All 55 cases of
the logic bench then passed (``signoff sim signoff/hakea.toml logic``, 2026-12-21).

Step 9: the noise estimate
--------------------------

The model bench now builds the noise estimate at each corner (the method is in the datasheet's
noise estimate section): one kick transient and one ``.noise`` run of 16 frozen bias points a
lock point, the integral DAC's current noise, and the edge sources once. Its first runs by hand
(2026-12-22, ``signoff sim signoff/hakea.toml model --corner C -D
model_fit=tests/cases/fit_C.json``, on the working tree of b5b30f1 with the noise estimate's code
before its commit a7ce151, SPICE tree 3a73f75) put the jitter at 5.79, 4.89 and 5.75 ps
at tt, ss_hot and ff_cold. Four fifths of it came from the integral DAC's cascode gate, whose
small devices were then run at eight times their current (failure note 55). The whole bench at
each corner afterwards (commit a7ce151, SPICE tree 15b39d5) read 3.25, 2.98 and 3.66 ps, inside
the 5 ps row and the 4 ps stretch. The fitted sets that the bench measured moved from the
committed ones in ``tests/cases`` by at most 0.022% in the tuning tables and 0.084% in the
integral DAC's currents (ss_hot), so the committed sets, which the logic bench and the tests
read, were kept.

Two frozen decks had no operating point at first (failure note 56). The first kick transients
started the ring 3 ns before the first kick, and the cascode gate, disturbed by the start from
held-low nodes, still moved for 1.5 to 2.5 ns; the three phase signals then disagreed by up to
40% of the sensitivity's rms at ss_hot, most of it in the first kicks. A 5 ns start brought that
to 0.2 to 16%, for about 15% more CPU time.

The noise estimate's runs took 3 to 3.5 minutes of wall time in each corner's bench, with ngspice
CPU time of about 90 to 190 s a kick transient (the slowest at 3 GHz), 15 to 25 s a frozen-point
run and 25 to 31 s for the edges. The whole model bench took 1,955 to 2,189 CPU-s a corner with
the three corners and four check benches running at once, against 1,726 s on average in the
sign-off run of ae107f1.

Step 10: the trimmed rows under noise
-------------------------------------

The bandwidth, peaking and cold-start rows used to come from a noiseless model and the model's
own trim. The model bench now takes them from 468 seeded cold starts a corner through the
logic's own sequence, with the noise estimate's noise in the plant and the response read with
the Kp and Ki that each start locked with (datasheet, Loop model). Run by hand at each corner
(``signoff sim signoff/hakea.toml model --corner C -D model_fit=tests/cases/fit_C.json``, commit
8c655b9, SPICE tree 15b39d5, 2026-12-22), tt meets all three rows. ss_hot misses
``bandwidth_high`` with 5.53 MHz and ``cold_start`` with 13.89 us. ff_cold misses ``peaking``
with 2.02 dB (its worst seed, 1.77 dB at three sigma) and ``cold_start`` with 15.74 us. The
noiseless rows before read at most 4.08 MHz, 0.99 dB and 8.42 us over the three corners, with
the model's own trim, which the bench still prints.

The cold start misses where a start loses its first trim under noise and locks only at a later
attempt (failure note 65). ss_hot's bandwidth comes from the trim's proportional gain leaning on
the weaker bank when its two steps end unequal, with or without noise (failure note 66).
ff_cold's peaking is the trim's own spread under noise: a second proportional ramp pair brings it
to 1.71 dB but takes the cold start to 10.05 us at three sigma, so it was not kept
(``doc/attempts/trim-under-noise.rst``).

The TDC's thresholds of codes -4 to +4 were then bisected to 0.25 ps (failure note 64), and the
trim sees the widths that the circuit has. The model bench measuring its blocks at each corner
(``signoff sim signoff/hakea.toml model --corner C``, commit 3039a6c, SPICE tree 15b39d5,
2026-12-23) then meets every row at tt and ss_hot. ss_hot reads 3.59 to 4.44 MHz, 1.37 dB and
7.30 us, with the widths of codes -1 to +1 bisected to 7.5 to 11.3 ps where the sweep's brackets
gave 7.6 to 12.6. Which part of the change moved its bandwidth was not looked into. ff_cold misses ``bandwidth_high`` with 5.002 MHz, the linear loop at the true
gains of its worst seed (4.81 MHz measured at three sigma), and ``cold_start`` with 11.65 us,
one of three starts that lost their first trim (7.64 us at three sigma). Its peaking is met at
1.85 dB.

The seeds cost CPU time in Python, where the noiseless grid of 432 starts they replace cost
about 67 CPU-s a corner. The bench's CPU time outside ngspice (``cpu_s`` less ``sim_cpu_s``)
went from 80.0 and 116.8 s at tt and ss_hot on 48befed (ff_cold was not run there) to 149.5,
182.5 and 206.9 s at tt, ss_hot and ff_cold, 126 to 179 s of it in the seeded starts. Each start
takes about 0.19 s in the logic's Python reference and the plant, and its response about 0.06 s,
most of it drawing the noise.
These runs shared the machine with other benches, and the ngspice part of the same runs moved
by up to 35%, so the Python figures carry about as much.

CI time
-------

The sign-off run of 2026-12-20 at commit a076050 (``.ci/run`` in a fresh clone of main with an
empty HOME, on this machine's 8 cores) took 5,679 s, about 95 minutes, and ended with SIGNOFF
OPEN: pytest (314 tests) in under a minute, the spec check in 4,950 s and the planted fault in
686 s. signoff queues the runs of each row in the order of the rows, so the 24 osc runs and the
three TDC runs go ahead of the loop bench, which started 16 minutes in. Each corner then spent
about 15 minutes on the setting search, the rest sweep, the sweep, the TDC's transfer and the
prerun (40,570 to 40,573 points, 688 to 721 s), and 48 to 51 minutes on the transistor run
(173,120 to 173,132 points, 524,849 to 549,435 iterations; 48.9, 48.0 and 51.1 minutes at tt,
ss_hot and ff_cold). The same runs by hand (commit and SPICE tree not recorded; written down with 65b39b1) took 43.6 to 45.1 minutes with fewer runs beside them.
The earlier sign-off run of the same day took 5,599 s, and the landing run of that stop 5,287 s.

With the model bench the queue grew: its three runs sit between the TDC's and the loop's, each
with four ngspice jobs. A whole run started on 2026-12-21 at commit 9ac92a1 with eight jobs had
the loop bench's tt and ss_hot corners waiting 19.5 minutes for the osc runs, the ff_cold corner
waiting for the next free job, and their preruns sharing the cores with twelve model jobs; it
was stopped after 12 minutes, because it was set to run past the 120-minute limit. The signoff
target now runs nine jobs on the eight cores, so that all three loop corners start together, and
every bench but the loop lowers its own priority. Bench time-outs were raised to match. A run
with eleven jobs was stopped after 23 minutes, because its osc runs took 11 to 12 minutes each
at that load against 6.5 at eight jobs. The schedule with nine has not been timed whole yet.

The run with nine jobs at 1643f86 started its three loop corners together 24.4 to 24.9 minutes
in, with their preruns still sharing the cores with the niced model runs 40 minutes in; it was
stopped there, 41 minutes in. From the
loop bench's own times its end is estimated near 105 minutes, so the model bench now runs two
ngspice jobs at a time, and the planted fault of the proportional DAC's sign rail, whose three
model-bench reruns would come after the loop, is kept out of CI for now (it stays in
``signoff/pending``, with the runs by hand that caught it).

The landing run of 7e047e1 did not finish within the CI's 7,200 s. signoff had printed its rows,
so the spec check had ended and the planted faults were still running
(``doc/failures/51-ci-time-limit.rst``). The schedule was rebuilt around the loop bench. The
signoff target now starts 34 jobs, so the loop's three corners start at once, and every other
bench runs at nice 19 on the cores they leave. Each ngspice run is stopped by the CPU time it
uses, which waiting for a core does not add to, and the benches' time-outs only catch a bench
that never ends. The TDC bench runs its 32 mismatch draws three at a time, which took its run
at tt from 641 s to 372 s of wall time with the same figures (offset sigma 1.456 ps, 5.929 ps at
three sigma). The whole loop's runs now use a 2 ps maximum step. At tt (``signoff sim ... loop
--corner tt``, 2026-12-21) the transistor run took 86,933 points and 37.2 minutes against 173,226
points at 1 ps. The ring ran 160 ppm slower at 2 ps in the sweep and the prerun alike, so their
gaps stayed at 0.0065% and 1.79%, and the codes after the step matched the 1 ps run's to within a
cycle: settling in 10 cycles (9 at 1 ps), spur -71.7 dBc (-79.6), power 1.425 mW (1.425), and the
model's trajectory within 8.2% (14.5%).

The sign-off run of cf79b9e (``.ci/run`` in a fresh clone of main with an empty HOME, on this
machine's 8 cores, 2026-12-21) took 4,793 s and ended with SIGNOFF OPEN: pytest (762 tests) in
2.3 minutes, the spec check in 3,609 s and the three planted faults in 1,040 s, all three caught.
The loop's corners started at once, spent about 13 minutes on the setting search, sweeps and
prerun, and 35.7 to 39.0 minutes on the transistor run (86,933 to 89,129 points). The niced
benches took the rest of the hour, and the integral DAC, bias and divider runs, queued behind the
first 34, ran last. The faults' stage is set by the three model-bench reruns of the sign-rail
fault, each of which measures its blocks again.

CPU time by bench, before and after the cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off is CPU-bound, so its wall time follows its CPU time. The clean clone's run at
a3a16e9 took 97.7 minutes and 716 CPU-minutes (spec 4,213 s, faults 1,495 s). A second run of
a3a16e9 (``.ci/run`` in a fresh clone, empty HOME, 2026-12-21) shared the machine with other runs,
so it took 198 minutes and 926.7 CPU-minutes (``/usr/bin/time``), and its CPU time by bench comes
from process accounting, read into benches by each process's parent; its CPU seconds read about
1.3 times those of an idle machine. The run after the cuts is the sign-off run of ae107f1 (a fresh
clone, empty HOME, this machine's 8 cores with nothing else running, 2026-12-21, SPICE tree
3a73f75 as before): rc 0, SIGNOFF OPEN (spec 38 of 44 items, faults 3 of 3 caught), and
``.ci/run`` printed ``CI time: 71.8 minutes of wall time, 554.9 CPU-minutes``. Its CPU time by
bench is the sum of the ``cpu_s`` lines that each bench prints (its own Python and the simulators
it waited for).

.. list-table:: CPU-minutes by bench
   :header-rows: 1

   * - Stage
     - Bench
     - Runs
     - Before: a3a16e9, shared machine
     - Before: a3a16e9, clean clone, read from its logs
     - After: ae107f1, clean clone
     - What changed
   * - spec
     - osc
     - 24
     - 279.4
     - about 208 (520 CPU-s a condition)
     - 213.6
     - only the saved vectors (``.save``)
   * - spec
     - loop
     - 3
     - 220.7
     - the transistor runs alone 111 to 129 (37 to 43 minutes each)
     - 159.2
     - only the saved vectors
   * - spec
     - model
     - 3
     - 131.6
     - about 108 (36 a corner)
     - 86.3
     - integral DAC operating points by gmin stepping (``noopiter``)
   * - spec
     - tdc
     - 3
     - 57.3
     - about 44 (880 CPU-s a corner)
     - 36.6
     - offset search starts from the transfer run's operating point; end codes in ``tdc_ends``
   * - spec
     - divider
     - 3
     - 27.1
     -
     - 17.2
     - 3 GHz count at a 3 ps step
   * - spec
     - bias
     - 6
     - 19.1
     -
     - 9.7
     - start-up transient 500 ns in place of 800 ns
   * - spec
     - idac
     - 3
     - 15.6
     -
     - 4.1
     - operating points by gmin stepping
   * - spec
     - gain
     - 3
     - (new)
     -
     - 8.2
     - the band that band search picks for 6 GHz, its proportional DAC and the TDC, trim and
       response at N = 24
   * - spec
     - tdc_ends
     - 3
     - (new)
     -
     - 2.0
     - the TDC's end codes alone
   * - spec
     - logic
     - 1
     - 2.3
     -
     - 1.5
     -
   * - faults
     - model (sign rail)
     - 3
     - 126.1
     - about 108
     - (gone)
     - the sign-rail fault now fails ``gain_bandwidth_low``
   * - faults
     - gain (sign rail)
     - 3
     -
     -
     - 7.2
     -
   * - faults
     - tdc (lead/lag swapped)
     - 3
     - 46.8
     - about 44
     - (gone)
     - the lead/lag fault now fails ``tdc_early_end`` on ``tdc_ends``
   * - faults
     - tdc_ends (lead/lag swapped)
     - 3
     -
     -
     - 1.6
     -
   * - faults
     - logic (quiet limit)
     - 1
     - 1.8
     -
     - 1.3
     -
   * -
     - pytest, pip and signoff itself
     -
     - 14.4 (pytest)
     -
     - 6.2 (the total less the benches)
     -
   * -
     - whole ``.ci/run``
     -
     - 926.7
     - 716
     - 554.9
     -
   * -
     - wall time, minutes
     -
     - 198.3
     - 97.7 (spec 70.2, faults 24.9)
     - 71.8 (spec 69.2, faults 2.5)
     -

The faults' stage fell from 1,495 s to 152 s. The spec stage stayed near 69 minutes, because it
is CPU-bound: its 34 jobs kept the eight cores busy until the loop's corners ended 53 to 58
minutes after ``.ci/run`` began, and the osc, model, bias, divider, integral DAC and gain runs
ended between 61 and 69 minutes. The osc, loop and model benches are 85% of its CPU time. Their
runs hold every time point at the largest maximum step that does not abort (3 ps in the osc decks,
2 ps in the whole loop), on runs as long as their rows read; each cut tried on them is in
``doc/attempts/ci-time.rst``. The run is therefore over the 450 CPU-minutes and 70 minutes aimed
at, by 105 CPU-minutes and 1.8 minutes, and ``signoff/pending`` lists it (``ci_time``). It is
within the 600 CPU-minutes and 100 minutes that the work after it must keep.

Every row is judged as before, at the same conditions, corners, draws and seeds, and
``doc/ci-time-figures.rst`` holds every figure of the two runs side by side with its tolerance
(written by ``doc/ci_time_figures.py`` from the two runs' ``values.csv`` in ``doc/ci-time/``).
252 of the 253 figures are within their tolerances, most of them equal to the last digit. The one
outside is the cold start at ff_cold: 7.644 µs against 7.904, 3.3% shorter against a 2%
tolerance. At ff_cold the model bench's integral DAC table now holds the codes that gmin stepping
finds, where plain Newton had left a few codes off (failure note 54), and the slowest of its 432
starts (N = 12, residue -13.6%) locks 0.26 µs sooner; the row, whose worst is at ss_hot (8.42 µs,
unchanged), is met either way. The same table moved the ff_cold bandwidth's upper figure by 1.2%
and its peaking by 0.008 dB. In the fault stage the sign rail read ``gain_bandwidth_low`` 1.63,
1.24 and 1.18 MHz (peaking 15.4 to 18.2 dB) at tt, ss_hot and ff_cold, the swapped lead/lag read
no lead with DIV 1 ns early at every corner, and the quiet lock limit failed 1,218 checks of the
logic bench.

With the noise estimate
~~~~~~~~~~~~~~~~~~~~~~~

The noise estimate added its kick transients, frozen-point runs and edge runs to each model bench,
and the integral DAC's cascode gate changed. The clean-clone run of 424c26a (2026-12-22, empty
HOME, this machine's 8 cores, SPICE tree 15b39d5) took 79.9 minutes and 608.9 CPU-minutes, over
the 600 that the noise estimate must keep. By bench: osc 225.7, loop 159.8, model 116.2 (86.3 at
ae107f1), tdc 37.3, divider 18.9, bias 11.5, gain 10.8, idac 4.7, tdc_ends 2.1 and logic 1.5 in
the spec stage (4,580 s), and gain 9.7, tdc_ends 2.1 and logic 1.6 in the faults (209 s, all
three caught). The model bench at ff_cold ended last, so its noise stage is now on the run's
critical path. The kick transients at a 2 ps step gave a sensitivity within 0.5% of the 1 ps
run's at tt at 3 and 6 GHz for 55% of the CPU time (``isf.run`` by hand on the code of 424c26a
with that run's tt corner files, SPICE tree 15b39d5), but in the clean-clone run of 1a8786d one
frozen bias point at ff_cold then found no operating point (failure note 57). That run took
82.1 minutes and 621.9 CPU-minutes, its loop corners using 3 to 14% more CPU than in the run
before, so the machine's own spread is as large as the saving. The step stays at 1 ps and the CPU
time over 600 (``ci_time`` in ``signoff/pending``).

The second round of cuts looked for about 100 CPU-minutes outside the model bench, by runs of
one bench at one condition by hand on the code of b86871d (``doc/attempts/ci-time.rst``, second
round). One cut was kept: the osc bench reads its supply step after a 28 ns hold in place of
32 ns, which takes 2.9% of the time points off each step deck, about 4 CPU-minutes over the 24
conditions, and moves only the supply pushing and the supply jitter, by at most 2.9%. Reading it
after 12 ns would save about 22 CPU-minutes, but the pushing then reads 3 to 15% lower, because
the ring creeps for the whole hold as the bias filter follows the supply. The TDC's draws at a
3 ps step halved that bench's CPU time but moved its three-sigma offset by 0.5 ps. The loop's
pre-work (about 617 CPU-s a corner at tt, 381 of them in the prerun), the divider and the gain
bench hold no cut that keeps their figures within their tolerances. No whole ``.ci/run`` was
made after the cut, so the sign-off is still estimated near 604 CPU-minutes on this machine.

The run after this work is the clean-clone run of 2d14c56 (``.ci/run`` in a fresh clone of main,
empty HOME, this machine's 8 cores with nothing else running, 2026-12-23, SPICE tree 15b39d5):
rc 0, SIGNOFF OPEN (spec 37 of 44 items, faults 3 of 3 caught), and ``.ci/run`` printed ``CI
time: 78.5 minutes of wall time, 586.7 CPU-minutes``, within the 100 minutes and 600 CPU-minutes.
Against the run of 424c26a it carries the kicks at 2 ps with every frozen deck started from the
transient's nodes (failure note 57 closed), the 28 ns supply hold, the TDC's thresholds bisected
in the model, gain and loop benches (about 1.5 CPU-minutes a run, 12 runs), the seeded cold
starts under noise (about 70 CPU-s of Python a corner more), and the niced benches sharing one
ngspice slot a core. The CPU time by bench below is the sum of each bench's ``cpu_s`` lines in
that run.

.. list-table:: CPU-minutes by bench in the run of 2d14c56
   :header-rows: 1

   * - Stage
     - Bench
     - Runs
     - CPU-minutes
     - 424c26a
   * - spec
     - osc
     - 24
     - 215.8
     - 225.7
   * - spec
     - loop
     - 3
     - 174.1
     - 159.8
   * - spec
     - model
     - 3
     - 95.7
     - 116.2
   * - spec
     - tdc
     - 3
     - 32.0
     - 37.3
   * - spec
     - divider
     - 3
     - 14.8
     - 18.9
   * - spec
     - gain
     - 3
     - 13.5
     - 10.8
   * - spec
     - bias
     - 6
     - 10.4
     - 11.5
   * - spec
     - idac
     - 3
     - 3.7
     - 4.7
   * - spec
     - tdc_ends
     - 3
     - 2.2
     - 2.1
   * - spec
     - logic
     - 1
     - 1.7
     - 1.5
   * - faults
     - gain (sign rail)
     - 3
     - 11.6
     - 9.7
   * - faults
     - tdc_ends (lead/lag)
     - 3
     - 1.7
     - 2.1
   * - faults
     - logic (quiet limit)
     - 1
     - 1.0
     - 1.6
   * -
     - pytest, pip and signoff itself
     -
     - 8.4
     -
   * -
     - whole ``.ci/run``
     -
     - 586.7
     - 608.9

The spec stage took 4,470 s and the faults 235 s. The loop bench rose by 14 CPU-minutes, about
4.5 of them the bisection of the TDC's thresholds for its model comparison, and the rest was not
looked into. The osc, tdc, divider, bias and idac benches, which share the slots and did not
change otherwise, fell by 4 to 22%. With the slots, the model benches' SPICE runs
waited behind the osc runs and ended last, about 74 minutes in, so the model bench again sets
the spec stage's end. Which part of the fall comes from the slots and which from the machine's
own spread was not measured apart.

The next clean-clone run, of aec53b5 (``.ci/run`` in a fresh clone of main, empty HOME, this
machine's 8 cores with nothing else running, 2026-12-23, SPICE tree 15b39d5), added the model
bench's eight TDC mismatch draws a corner (about 5 CPU-minutes a corner by hand) and counted the
loop bench's runs against the slots, so that a background run takes only a slot that the loop's
runs in progress leave. It ended rc 0, SIGNOFF OPEN (spec 37 of 44 items, faults 3 of 3 caught),
and ``.ci/run`` printed ``CI time: 46.4 minutes of wall time, 346.8 CPU-minutes``, inside the 70
minutes and 450 CPU-minutes aimed at before the noise estimate. The spec stage took 2,641 s and
the faults 140 s. The loop's three corners ended 28 to 32 minutes in, the last osc run 35 and the
model benches 44, so the model bench still sets the spec stage's end.

.. list-table:: CPU-minutes by bench in the run of aec53b5
   :header-rows: 1

   * - Stage
     - Bench
     - Runs
     - CPU-minutes
     - 2d14c56
   * - spec
     - osc
     - 24
     - 109.4
     - 215.8
   * - spec
     - loop
     - 3
     - 93.9
     - 174.1
   * - spec
     - model
     - 3
     - 80.9
     - 95.7
   * - spec
     - tdc
     - 3
     - 20.4
     - 32.0
   * - spec
     - divider
     - 3
     - 10.1
     - 14.8
   * - spec
     - gain
     - 3
     - 9.0
     - 13.5
   * - spec
     - bias
     - 6
     - 6.0
     - 10.4
   * - spec
     - idac
     - 3
     - 2.9
     - 3.7
   * - spec
     - tdc_ends
     - 3
     - 1.2
     - 2.2
   * - spec
     - logic
     - 1
     - 0.7
     - 1.7
   * - faults
     - gain (sign rail)
     - 3
     - 6.8
     - 11.6
   * - faults
     - tdc_ends (lead/lag)
     - 3
     - 0.9
     - 1.7
   * - faults
     - logic (quiet limit)
     - 1
     - 0.6
     - 1.0
   * -
     - pytest, pip and signoff itself
     -
     - 4.0
     - 8.4
   * -
     - whole ``.ci/run``
     -
     - 346.8
     - 586.7

Every bench but the model, which gained the draws, took 20 to 59% less CPU time for the same
decks, and the loop, whose runs were never niced, 46% less. On a TDC probe deck run by hand
(the model bench's deck of 8a5eb14, SPICE tree 15b39d5, 2026-12-23) one run alone took 13.4 CPU-s, six at once 12.5 to 14.2 each and eight at once,
with a flow run on two more threads, 15.7 to 17.7 each: a run that shares its core with another
is charged for the time its caches take to refill. Before, the loop's runs and eight background
slots put eleven runs and more on the eight cores for the whole first hour.

The run of 504f95b (``.ci/run`` in a fresh clone of main, empty HOME, 2026-12-23, SPICE tree
15b39d5) carried the trim's third ramp, the logic restructured for the flow's setup timing and
the loop bench's start from the running supply. It ended rc 0, SIGNOFF OPEN (faults 3 of 3
caught), and ``.ci/run`` printed ``CI time: 36.9 minutes of wall time, 274.0 CPU-minutes``. The
flow bench is not in it. The run of f5c60b8 before it, with the flow, was stopped after the flow
failed at its floorplan (failure note 72), so it has no time to report.

The TDC's mend for the logic's load (failure notes 73 and 74) was not followed by a whole run that
ended. The run of cead76f (fresh clone, empty HOME, 2026-12-24, SPICE tree 42dd21c) was stopped
after 57 minutes: the loop bench's operating point at rest had failed at tt, with the other
benches still running, among them the tdc_word bench, which read its rows at all three corners.
The run of 21901bf, with rshunt in the loop decks, passed that point, but its loop transistor runs
had used 55 to 64 CPU-minutes each after an hour, against 24 to 32 minutes before the charge
tolerance. Its tdc bench was stopped when a tdc run by hand of the same tree failed on a draw
whose deck had read the kit cell's file half-written while another run side by side rewrote it
(fixed in 6e19a13). No CI time is recorded for these runs. The run of ba8e61d took 118.9 minutes
and 669.5 CPU-minutes and failed, because the model bench at tt passed its 100 minutes behind the
loop's long runs, so the loop decks now carry the shunt alone (abf77c6). The run of a306d9e (fresh
clone, empty HOME, 2026-12-24, SPICE tree 42dd21c) printed ``CI time: 84.8 minutes of wall time,
556.1 CPU-minutes``, two model bench runs by hand sharing the machine for its first 12 minutes,
and ended red on a TDC mismatch draw at ff_cold whose operating point did not converge (failure
note 77). The run of 29905aa (fresh clone, empty HOME, 2026-12-24, SPICE tree 42dd21c), with a
probe whose operating point fails run again from the nominal's operating point held, exited 0
with SIGNOFF OPEN (faults 3 of 3 caught) and printed ``CI time: 98.1 minutes of wall time, 689.4
CPU-minutes``. A tdc bench by hand (three threads) shared the machine for its first 2 minutes
and a run of the tests (one thread) from its 2nd to its 9th minute.
Its benches' CPU time by kind, in CPU-minutes, against the run of a306d9e: loop 166.0 (129.8),
model 150.4 (127.0), osc 126.7 (103.2), tdc 97.4 (75.4, stopped early), tdc_word 66.6 (52.7),
gain 23.4 (18.8), divider 11.6 (9.3), bias 6.2 (5.1), idac 3.1 (2.4), tdc_ends 2.3 (1.8) and
logic 1.8 (1.6), 655.5 in all. The same benches took 12 to 29% more CPU time for the same work,
so each core did less work a second than in that run. The wall time is inside CI's 100 minutes and
the CPU time over its 600 CPU-minutes (``ci_time`` in ``signoff/pending``).

The binary proportional DAC (failure note 78, SPICE tree 0373f54) with the model bench reading it
bit by bit in two bands ran twice in fresh clones with an empty HOME on 2026-12-24. The run of
d080ee9 printed ``CI time: 94.8 minutes of wall time, 692.6 CPU-minutes`` and exited 2 (SIGNOFF
FAIL) only because ``model_agreement``, which it met, was still listed in ``signoff/pending``.
The run of eb58d53, with that row gone, printed ``CI time: 93.2 minutes of wall time, 688.7
CPU-minutes`` and exited 0 with SIGNOFF OPEN (faults 3 of 3 caught); nothing else ran on the
machine beside it, and its 289 row values are those of the run of d080ee9, every one. Its
benches' CPU time by kind in the spec stage, in CPU-minutes, against the run of 29905aa: loop
181.3 (166.0), model 140.0 (150.4), osc 135.6 (126.7), tdc 79.0 (97.4), tdc_word 70.4 (66.6),
gain 24.6 (23.4), divider 10.5 (11.6), bias 6.4 (6.2), idac 3.0 (3.1), tdc_ends 2.2 (2.3) and
logic 1.7 (1.8), 654.6 in all, and gain 22.4, tdc_ends 1.7 and logic 1.4 in the faults (530 s).
The model bench reads the proportional DAC bit by bit in two bands only, since every band bit by
bit doubled its tuning runs. The wall time is inside CI's 100 minutes and the CPU time over its
600 CPU-minutes (``ci_time`` in ``signoff/pending``).

The run of bd1d6c0 (fresh clone of main in a new temporary folder, empty HOME, 2026-12-24,
SPICE tree 0373f54), which adds to eb58d53 only documents, pending text and a gain bench that
builds its ring once, printed ``CI time: 90.5 minutes of wall time, 656.3 CPU-minutes`` and
exited 0 with SIGNOFF OPEN (faults 3 of 3 caught), alone on the machine. Its row values are
those of the run of eb58d53, every one. Its benches' CPU time in the spec stage, in
CPU-minutes: loop 158.6, model 145.7, osc 125.1, tdc 82.9, tdc_word 62.1, gain 23.9, divider
10.4, bias 6.1, idac 2.8, tdc_ends 2.0 and logic 1.3, 621.0 in all, and gain 23.6, tdc_ends 2.4
and logic 1.6 in the faults (544 s). The wall time is inside CI's 100 minutes and the CPU time
over its 600 CPU-minutes (``ci_time`` in ``signoff/pending``).

