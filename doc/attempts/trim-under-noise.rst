Trim under noise
================

The on-chip trim (``rtl/gain_trim.sv``, with its bit-exact reference ``hakea/logic/trim.py``)
measures each DAC's gain from one up and one down ramp across the TDC's range. Ring noise alone
makes one 24-cycle ramp fit 8 to 15% wrong at one sigma, so the question was whether more ramp
pairs a DAC bring the bandwidth and peaking rows inside their limits without pushing the cold
start past 10 us. The rows now come from 468 seeded cold starts a corner through the logic's own
sequence under the noise estimate's noise (datasheet, Loop model), and each attempt below was
judged on exactly those rows.

Each attempt ran the model bench's seeded rows alone in Python (``seeded_rows`` of
``benches/model.py``, the code of 8c655b9 with the change applied, by hand on 2026-12-22) on the
fitted sets of ``tests/cases``, with the noise inputs read from the
``noise_n*.json`` records of model bench runs by hand at 48befed (SPICE tree 15b39d5, 2026-12-22).
In attempts 1 and 2 the pairs were a power-of-two count a DAC in the reference. The slopes of
every pair at the final steps were summed and shifted back to one pair's scale before the drift
and the gain were taken, so the arithmetic downstream kept its widths. The same change was
written into the RTL and passed the trim's Icarus vectors at one pair, but since neither attempt
was kept, neither landed.

The baseline is the model bench itself at 8c655b9 (one pair a DAC), run by hand at each corner
through ``signoff sim`` with the same fitted sets, its noise estimate included. Figures are
``bandwidth_min_mhz`` and ``bandwidth_max_mhz`` (the worse of measured and linear, at three sigma
or the worst seed), ``peaking_db`` likewise, and the cold start at three sigma and at its slowest
start.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 18 12 20 10

   * - Attempt
     - Change
     - Corner
     - Bandwidth
     - Peaking
     - Cold start, 3σ and slowest
     - Kept
   * - 0
     - One pair a DAC (as built)
     - tt
     - 3.19 to 4.40 MHz
     - 1.67 dB
     - 6.88 and 7.11 us
     - yes
   * - 0
     - As above
     - ss_hot
     - 3.03 to 5.53 MHz
     - 1.64 dB
     - 8.48 and 13.89 us
     - yes
   * - 0
     - As above
     - ff_cold
     - 3.06 to 4.95 MHz
     - 2.02 dB
     - 8.56 and 15.74 us
     - yes
   * - 1
     - Two pairs on each DAC
     - ss_hot
     - 3.03 to 5.66 MHz
     - 1.63 dB
     - 10.75 and 16.46 us
     - no
   * - 1
     - As above
     - ff_cold
     - 3.23 to 4.62 MHz
     - 1.62 dB
     - 12.01 and 17.24 us
     - no
   * - 2
     - Two pairs on the proportional DAC, one on the integral DAC
     - ss_hot
     - 3.07 to 5.67 MHz
     - 1.61 dB
     - 9.83 and 17.32 us
     - no
   * - 2
     - As above
     - ff_cold
     - 3.20 to 4.84 MHz
     - 1.71 dB
     - 10.05 and 18.04 us
     - no
   * - 3
     - One pair a DAC, the two proportional steps kept equal: both halved when either crosses
       too fast, both doubled when both are free and flat, and no doubling of one step alone
     - ss_hot
     - 3.24 to 4.48 MHz
     - 1.46 dB
     - 10.07 and 17.50 us
     - no
   * - 3
     - As above
     - ff_cold
     - 2.99 to 6.01 MHz
     - 2.02 dB
     - 9.45 and 15.74 us
     - no

At ff_cold the second proportional pair does what it should: the spread of the linear loop's
bandwidth over the seeds falls from 6.0 to 4.4% and the peaking row comes inside 2 dB. It costs
about 1.5 us on the typical start, which takes the cold start to 10.05 us at three sigma. At
ss_hot it buys nothing, because the greatest bandwidth there is not the trim's noise. The same
starts read 4.82 to 4.89 MHz with no noise at all (N = 12, residues of +7.6 and +13.6%), where
the trim ends on unequal proportional steps and its gain leans on the weaker bank (failure note
66). Neither attempt removes the starts that lose their first trim and lock only at a later
attempt (failure note 65), and those set the slowest start at both corners.

Attempt 3 went at the lean itself. With the proportional steps held equal, the noiseless
starts at ss_hot, N = 12, trim G_P to within 3% of its target at every residue (Kp 203 and 193
at +7.6 and +13.6%), and under noise the bandwidth at ss_hot spreads by only 3.2% and stays
inside 3.24 to 4.48 MHz. But a step that may no longer grow alone leaves its ramp crawling
against the drift, and the trim fails more often: 10 starts at ss_hot and 14 at ff_cold locked
only at a later attempt, against 2 and 6 as built, and at ff_cold the worst seed's trim read
the proportional gain so low that its loop ran at 6.01 MHz. The lean is confirmed as the cause
at ss_hot, but this trim trades it for failed attempts.

More pairs are therefore not the fix for either corner within the cold-start row. What is left
is in the trim's algorithm: a proportional ramp that still crosses the range when the corrected
lock word leaves a drift, for the failed attempts, and then equal proportional steps (or each
bank fitted on its own) for the lean at ss_hot. Attempts 1 to 3 ran in the Python reference only,
and none of them went into the RTL.

After the thresholds' bisection
-------------------------------

The three attempts above ran on the fitted sets whose TDC thresholds were the sweep's bracket
midpoints. With the boundaries of codes -4 to +4 bisected to 0.25 ps (failure note 64) and the
trim as built, the model bench measuring its blocks at each corner (commit 3039a6c, SPICE tree
15b39d5, 2026-12-23, 468 seeds a corner) reads:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - ``bandwidth_low``
     - 3.40 MHz
     - 3.59 MHz
     - 3.12 MHz
   * - ``bandwidth_high``
     - 4.51 MHz
     - 4.44 MHz
     - 5.002 MHz, missed
   * - ``peaking``
     - 1.53 dB
     - 1.37 dB
     - 1.85 dB
   * - ``cold_start``
     - 7.23 us
     - 7.30 us
     - 11.65 us, missed
   * - Starts after a failed attempt
     - 0
     - 0
     - 3

ss_hot now meets every row as built. ff_cold misses ``bandwidth_high`` by 2 kHz on its worst
seed's linear loop at the true gains, and ``cold_start`` on one start that lost its first trim.
Attempt 2's second proportional pair would narrow the first and lengthen every start, and the
second waits for the change to the trim's algorithm named above. Neither was run again on the
bisected thresholds.

With the TDC's mismatch
-----------------------

The model bench then drew the TDC's mismatch itself (design review M8, failure note 67), which is
not an attempt at these rows. Each seeded start runs on one of eight draws, whose local step
around code zero runs 0.90 to 1.08 of the nominal one, so the trim's Kp lands that much off the
TDC it meets. In the model bench run by hand at each corner on 2026-12-23 (SPICE tree 15b39d5,
tt and ff_cold at 8a5eb14, ss_hot at fd0716b) the rows moved as below.

.. list-table:: Rows over 468 seeded starts a corner, with the TDC's mismatch
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - ``bandwidth_low``
     - 3.25 MHz
     - 3.45 MHz
     - 3.05 MHz
   * - ``bandwidth_high``
     - 4.66 MHz
     - 4.57 MHz
     - 5.10 MHz, missed
   * - ``peaking``
     - 1.55 dB
     - 1.41 dB
     - 1.94 dB
   * - ``cold_start``
     - 6.90 us
     - 7.40 us
     - 12.73 us, missed
   * - Starts after a failed attempt
     - 0
     - 0
     - 7

The draws widen every spread. At ff_cold ``bandwidth_low`` and ``peaking`` still meet their rows,
by 1.8% and 0.06 dB. The trim's ramps sweep the phase across many codes, so its gains follow the
TDC's mean step, while the locked loop works on codes -1 to +1 (design review M8). A trim that
weighed the codes around zero would take much of the draws' spread out of Kp. That belongs with
the change to the trim's algorithm that the misses already wait for, and was not tried here.

Attempt 4, the gains at the codes around zero
---------------------------------------------

Attempt 4 went after the draws' share of the spread. Every ramp that crossed the whole range from
one end to the other also counted its samples at codes -1 to +1. The counts of every such ramp of
both DACs were pooled, and each gain was scaled by n_range / (5 n_centre), the range's mean step
over the step around zero, before Kp and Ki were divided out. That takes two more divisions at the
end of the trim, and Ki is then divided after Kp. The ramps, their steps and the drift correction
were left as built.

It ran in the logic's Python reference only, through ``seeded_rows`` of ``benches/model.py`` at
d7fbf9e with the change applied (by hand on 2026-12-23). The fitted sets and noise inputs were
those of ``tests/cases``, from the model bench runs by hand at 8a5eb14 for tt and ff_cold and at
fd0716b for ss_hot (SPICE tree 15b39d5), and the starts were the model bench's own plan of 468
seeds a corner on its eight TDC draws. ``doc/trim_local_step.py`` reruns it at d7fbf9e. Its edits
are to the trim without the third ramp, so since attempt 5 was kept it stops with an error for
``--trim local``, and its ``--trim built`` runs the trim with the third ramp. The same run with the
trim as built at d7fbf9e gave every row of the table above, digit for digit, and it is the
baseline below.

.. list-table:: Rows over 468 seeded starts a corner, trim as built and attempt 4
   :header-rows: 1
   :widths: 10 14 18 12 20 14

   * - Corner
     - Trim
     - Bandwidth
     - Peaking
     - Cold start, 3σ and slowest
     - Starts after a failed attempt
   * - tt
     - as built
     - 3.250 to 4.663 MHz
     - 1.555 dB
     - 6.78 and 6.90 us
     - 0
   * - tt
     - attempt 4
     - 2.961 to 5.179 MHz
     - 1.659 dB
     - 6.91 and 7.02 us
     - 0
   * - ss_hot
     - as built
     - 3.453 to 4.567 MHz
     - 1.412 dB
     - 6.85 and 7.40 us
     - 0
   * - ss_hot
     - attempt 4
     - 3.170 to 4.742 MHz
     - 1.495 dB
     - 6.95 and 7.51 us
     - 0
   * - ff_cold
     - as built
     - 3.053 to 5.100 MHz
     - 1.936 dB
     - 8.23 and 12.73 us
     - 7
   * - ff_cold
     - attempt 4
     - 2.638 to 5.533 MHz
     - 2.097 dB
     - 8.33 and 12.84 us
     - 7

Attempt 4 breaks both bandwidth rows at tt and misses every lock row at ff_cold, so it was not kept
and never went into the RTL. The pooled counts do follow the draws on average, each draw's mean
within 2.5% of its exact ratio of steps, but one start's estimate scatters by 4 to 8% at one sigma,
while the draws themselves spread by about 4%. A ramp spends only 5 to 15 samples on the three
codes, and each crossing of a code boundary is known to one sample. The spread of the linear loop's
bandwidth grew from 4.8, 3.8 and 6.7% to 6.8, 5.0 and 9.4% at tt, ss_hot and ff_cold. The failed
trims stayed as they were, since the ramps run as built.

An exact weighting would not have met ``bandwidth_high`` either. We rescaled the true gains of every
baseline start by its draw's exact ratio of the step around zero to the range's mean step, as an
exact weighting of the codes would rescale those trims. The linear loop then reads 3.46 to 4.48 MHz
at tt, 3.62 to 4.26 MHz at ss_hot and 3.16 to 5.11 MHz at ff_cold. The greatest bandwidth at ff_cold
is not a draw's. Its start (seed 370, N = 17, residue -13.6%, nominal DAC steps, TDC draw 2 with a
local step of 0.989) trims Kp 201 and Ki 411, where the same start without noise trims Kp 154 and
runs at 3.92 MHz.

Both misses at ff_cold come from the ring's slow noise between the trim's ramps (failure note
The integral DAC's noise moves the trim's ramp pairs). To find the source we reran the baseline
with noise sources left out. The figures below are a diagnosis, not figures of the design.

.. list-table:: Baseline starts with noise sources left out
   :header-rows: 1
   :widths: 10 28 18 12 20 12

   * - Corner
     - Noise
     - Bandwidth
     - Peaking
     - Cold start, 3σ and slowest
     - Starts after a failed attempt
   * - ff_cold
     - all (the baseline)
     - 3.053 to 5.100 MHz
     - 1.936 dB
     - 8.23 and 12.73 us
     - 7
   * - ff_cold
     - without the ring's flicker
     - 3.031 to 4.992 MHz
     - 1.764 dB
     - 7.79 and 11.68 us
     - 3
   * - ff_cold
     - without the integral DAC's noise
     - 3.447 to 4.417 MHz
     - 1.506 dB
     - 6.97 and 7.41 us
     - 0
   * - ff_cold
     - without either
     - 3.452 to 4.410 MHz
     - 1.570 dB
     - 7.03 and 7.88 us
     - 0
   * - tt
     - without either
     - 3.451 to 4.430 MHz
     - 1.470 dB
     - 6.62 and 7.04 us
     - 0
   * - ss_hot
     - without either
     - 3.554 to 4.469 MHz
     - 1.495 dB
     - 6.78 and 7.34 us
     - 0

Without the integral DAC's noise (the noise estimate's shaped source) no start at ff_cold loses its
first trim, and the spread of the linear loop's bandwidth falls from 6.7 to 3.6%. The ring's
flicker matters far less. The next attempt therefore belongs with ramps that reject a slow drift,
for example in an up, down, up order that cancels a drift linear in time, and not with the TDC's
codes.

Attempt 5, a third ramp against slow drift
------------------------------------------

Attempt 5 went after the drift between the ramps. Once a pair is complete, the trim runs a third
ramp in the first ramp's direction on the same step. Its slope replaces the first one, and the
second ramp's slope is moved by half the change between the first and the third, which is where a
drift linear in time would have taken it by the third ramp. The slope difference is then the
second slope against the mean of the first and third, so a linear drift drops out of the gain, and
the drift that moves the lock word for the proportional ramps is the one at the third ramp. A
third ramp that crosses the range in fewer than 24 samples, or runs out of time with fewer, is
dropped and the pair is used as built. Both DACs get the third ramp, and the steps and the rest of
the sequence were left as built. In the RTL it takes one more divider job and a subtraction and an
addition on the slope registers.

It ran in the logic's Python reference only, through ``seeded_rows`` of ``benches/model.py`` at
b50b262 with the change applied (by hand on 2026-12-23), on the same fitted sets, noise inputs and
seeded starts as attempt 4 (SPICE tree 15b39d5, 468 seeds a corner on eight TDC draws).
``doc/trim_third_ramp.py`` reruns it and lists each start that needed a second attempt with the
stage and cause of its failed trim. Since the attempt was kept, the script runs the trim as built
and takes the third ramp out again for the pair alone (``--trim pair``), which gives attempt 4's
baseline digit for digit. In the table below, "pair alone" is the trim as it was built before
attempt 5.

.. list-table:: Rows over 468 seeded starts a corner, the pair alone and attempt 5
   :header-rows: 1
   :widths: 10 18 18 12 20 14

   * - Corner
     - Trim
     - Bandwidth
     - Peaking
     - Cold start, 3σ and slowest
     - Starts after a failed attempt
   * - tt
     - pair alone
     - 3.250 to 4.663 MHz
     - 1.555 dB
     - 6.78 and 6.90 us
     - 0
   * - tt
     - attempt 5
     - 3.319 to 4.615 MHz
     - 1.514 dB
     - 7.28 and 7.56 us
     - 0
   * - ss_hot
     - pair alone
     - 3.453 to 4.567 MHz
     - 1.412 dB
     - 6.85 and 7.40 us
     - 0
   * - ss_hot
     - attempt 5
     - 3.514 to 4.497 MHz
     - 1.488 dB
     - 7.36 and 7.74 us
     - 0
   * - ff_cold
     - pair alone
     - 3.053 to 5.100 MHz
     - 1.936 dB
     - 8.23 and 12.73 us
     - 7
   * - ff_cold
     - attempt 5
     - 3.239 to 4.892 MHz
     - 1.625 dB
     - 8.75 and 12.05 us
     - 8
   * - ff_cold
     - attempt 5, proportional DAC only
     - 3.217 to 4.852 MHz
     - 1.688 dB
     - 8.41 and 12.92 us
     - 7

Attempt 5 meets ``bandwidth_high`` at every corner, with 4.89 MHz at ff_cold, and the spread of
the linear loop's bandwidth falls from 4.8, 3.8 and 6.7% to 4.5, 3.4 and 5.2% at tt, ss_hot and
ff_cold. ``bandwidth_low`` rises at every corner and the peaking at ff_cold falls by 0.31 dB, while
the peaking at ss_hot rises by 0.08 dB, well inside its row. The third ramps cost about 0.5 us at
three sigma at each corner. At ff_cold the third ramp on the proportional DAC alone gives as much
(4.85 MHz and 1.69 dB) for 0.18 us, with the seven failed trims of the pair alone, and it was
not run at the other corners. ``cold_start`` still misses at ff_cold with 12.05 us, but the attempt
breaks no row that was met, meets ``bandwidth_high`` and brings ``cold_start`` closer, so it was
kept (below).

Eight starts at ff_cold lost their first trim, against seven with the pair alone. Six of them (seeds 44, 237,
405, 407, 422 and 442) fail in the integral stage as before, before any pair is complete, so no
third ramp runs. In each, one direction crossed too fast and both integral steps were halved.
Five then gave up as flat, because the direction that works against the drift could no longer
cross, and seed 442 crossed too fast even at half a code (failure note The integral DAC's noise
moves the trim's ramp pairs). Seed 16, the slowest start with the pair alone, whose proportional
ramps failed on the drift left after the lock word's correction, now locks at its first trim in
7.33 us. Seeds 365 and 433 are new, and both fail in the proportional stage. Their third integral
ramp was dropped (it crossed in fewer than 24 samples in seed 365 and ran out of time in seed
433). The lock word was then corrected by the pair's drift, although the third ramp had shown that
the drift had moved, and the proportional ramps could not cross against what was left.

A third ramp therefore takes the drift out of the gains, but not out of the failed trims. Six of
the eight are set by how the integral stage chooses its steps under a drift, and the other two by a
third ramp that could not be used. What is left is a choice of steps that holds up under the drift,
for example halving only the step that crossed too fast, or moving the lock word by the drift the
first ramps show before the gains are measured. Neither was tried.

Attempt 5 in the product
------------------------

Attempt 5 went into the trim's reference and into ``gain_trim`` at 8aff303, cycle for cycle as the
attempt's edits had it. The third slope is one more divider job. Its update of the two slopes (a
subtraction, a halving and an addition on 22-bit values) runs from the divider's registers, and
what the TDC's error decides about a third ramp goes through the precomputed one-hot ``select``
like the rest of the trim, so no new arithmetic follows the error. The trim's Icarus vectors match
the reference on every case, including a third ramp dropped because it crossed too fast, one
dropped and one used after running out of time, and the logic bench (run by hand at 8aff303 through
``signoff sim``, 56 cases) ends with no failures and no reset unknowns.

We reran the seeded rows at all three corners with the trim as built (``doc/trim_third_ramp.py``
at 8aff303, by hand on 2026-12-23, on the fitted sets and noise inputs of ``tests/cases``, SPICE
tree 15b39d5). Every line of its output equals that of the attempt's edits on the trim before it
(the same script at 94d3ac3), so the rows are attempt 5's above. With ``--trim pair`` it gives the
pair alone's rows at all three corners, and with ``--trim proportional`` the third ramp on the
proportional DAC alone at ff_cold, digit for digit.

The third ramps make every trim longer. A third ramp is timed like any other ramp, up to 96 cycles
after its 3 cycles of settling, and is used only with at least 24 samples inside the range.

.. list-table:: REF cycles from start to done of every trim of the 468 seeded starts a corner
   :header-rows: 1

   * - Trim
     - tt
     - ss_hot
     - ff_cold
   * - Pair alone, median and longest
     - 363.5 and 713
     - 395.5 and 746
     - 417 and 783
   * - As built (attempt 5), median and longest
     - 449 and 974
     - 488 and 832
     - 524.5 and 852

The median trim grows by 86 to 108 cycles (0.34 to 0.43 us), which is most of the 0.5 us that the
cold start's three sigma grew by. On the trim's own synthetic plants (its Python tests) the
longest trim at typical gains (g_P 0.0075 to 0.02, g_I 0.17 to 0.5) grew from 383 to 470 cycles,
and the longest of all from 459 to 559.
