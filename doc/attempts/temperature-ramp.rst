Lock through a temperature ramp
===============================

The loop holds its frequency with the integral word, which spans about -22% to +18% of mid code
in every band, and lock detection declares the loss once the word reaches its end zone (words 20
and below or 1003 and above, about 2% of the span at each end). The ring's frequency at fixed
codes rises with temperature, so a loop that locks at one end of the temperature range and is
then taken to the other moves its word by that drift. This record covers the model run that the
design review asks for in R8 and M11: every ratio N = 12 to 24 at f_ref = 250 MHz, locked at -40
°C, heated to 125 °C and cooled back, and locked at 125 °C, cooled to -40 °C and heated back,
with the ring's drift at fixed codes taken from the osc bench at both temperature ends.

The result is that lock is lost. At every corner the ring drifts by 22 to 28% from -40 to 125
°C at fixed codes. Locked cold and heated, the loop held lock at N = 12, 15, 17, 19, 22 and 23
at tt, at N = 18, 22 and 24 at ff_cold and at N = 12, 14, 16, 19, 20, 23 and 24 at ss_hot, and
lost it at every other ratio. Locked hot and cooled, it lost lock at every ratio at all three
corners. Every loss was the integral word reaching its end zone, and the logic's own sequence
locked again on another band 4.3 to 6.3 µs later, so the converter's clock is interrupted for
that long at each loss. A band change in track, tried in the ramp model at tt and ff_cold, holds
lock at every ratio when the integral word takes the exact band step, but no measurement in the
logic gives the step closely enough, so it is not built.

Method
------

**Drift data.** The osc bench measures the 16 bands at integral codes 0 and 1023. It was run by
hand through ``signoff sim signoff/hakea.toml osc`` at one condition a run, at each corner's own
supply and resistor scale, with ``--at temp=-40`` and ``--at temp=125``. Both runs of a corner
are kept in ``tests/cases/drift_CORNER.json``, written by ``python3 -m hakea.ramp collect``.

.. list-table::
   :header-rows: 1
   :widths: 14 26 16 16 14 14

   * - Corner
     - Condition
     - Commit
     - SPICE tree
     - Date
     - CPU
   * - tt
     - 0.700 V, R ×1.0, -40 °C
     - e04218e
     - 15b39d5
     - 2026-12-23
     - 248 s
   * - tt
     - 0.700 V, R ×1.0, 125 °C
     - e04218e
     - 15b39d5
     - 2026-12-23
     - 241 s
   * - ff_cold
     - 0.735 V, R ×0.8, -40 °C
     - e04218e
     - 15b39d5
     - 2026-12-23
     - 329 s
   * - ff_cold
     - 0.735 V, R ×0.8, 125 °C
     - e04218e
     - 15b39d5
     - 2026-12-23
     - 246 s
   * - ss_hot
     - 0.665 V, R ×1.2, -40 °C
     - 9caa0d9
     - 15b39d5
     - 2026-12-23
     - 217 s
   * - ss_hot
     - 0.665 V, R ×1.2, 125 °C
     - 9caa0d9
     - 15b39d5
     - 2026-12-23
     - 215 s

From -40 to 125 °C the ring runs faster at fixed codes by 23.7 to 28.5% at tt, by 22.2 to
27.2% at ff_cold and by 22.9 to 28.1% at ss_hot, the least in band 0 at code 1023 at every
corner. Taken linearly in temperature, the tt figures against 25 °C are -8.5 to -10.1% at -40
°C and +13.1 to +15.5% at 125 °C.

**Plant.** The ramp starts from the model bench's fitted set of the same corner
(``tests/cases/fit_tt.json`` at 25 °C, ``fit_ff_cold.json`` at -40 °C, ``fit_ss_hot.json`` at 125
°C). ``hakea.ramp`` scales every band's table to the temperature of each reference cycle. At codes
0 and 1023 the scale is the osc bench's frequency at that temperature over its frequency at the
fit's own temperature, each taken linearly in temperature between the two readings. Between those
codes the scale is interpolated linearly in the integral DAC's nominal current, and the
proportional banks take the scale of mid code. The two benches agree where they overlap. At tt the
fitted tables lie 1.0 to 1.5% below the osc readings interpolated to 25 °C at code 0, and within
0.3% at code 1023. At ff_cold, at -40 °C, they agree within 0.16% at both codes, and at ss_hot, at
125 °C, within 0.54% at code 0 and 0.08% at code 1023.

**Sequence.** Each run starts from power-up at one temperature end and locks through the logic's
own sequence (band search, frequency lock, acquire, trim, track), clocked in its bit-exact Python
reference. It then holds 2,048 reference cycles, ramps to the other end and back at 10 °C per ms,
and holds another 2,048 cycles. The specification gives no rate. We chose 10 °C per ms as a fast
die. The ring then moves by one integral LSB (about 0.04%) in about 25 µs, while the loop settles
in well under 1 µs, so the result does not depend on the rate. At N = 18 and 24 at tt the loss
temperatures moved by at most 0.1 °C between 1, 10 and 100 °C per ms. The runs have no noise, the
TDC has its nominal thresholds and the integral DAC its nominal steps.

While the loop is locked, a numba kernel runs the tracking state of the logic (the TDC decode,
the loop filter, the sigma-delta and lock detection) with the same arithmetic as the Python
reference, and it hands back to the reference at the reference edge where lock detection would
declare the loss. After a loss the reference runs the sequence again under the moving
temperature until the loop locks, and then the kernel takes over once more. A run of 8.25
million reference cycles takes about a second. ``tests/test_ramp.py`` compares the kernel with
the reference run alone, through a loss and relock and through a loss that ends parked, and
requires identical results.

To reproduce a table, run ``python3 -m hakea.ramp run tests/cases/fit_tt.json
tests/cases/drift_tt.json`` (``make temperature-ramp`` runs all three corners).

Results
-------

The tables give, for each N and direction, the band and integral word at the first lock, the
integral word's extreme before the first loss (its lowest when heated and its highest when
cooled), and the temperature of the first loss, which always fell on the way out. "Again on
return" marks a run that lost lock a second time on the way back, on its new band. A run that
held lock kept ``locked`` asserted from the first lock to its end. The model runs were made
by hand at 434cfc5 (``make temperature-ramp``) on 2026-12-23, on the fitted sets and drift
readings of SPICE tree 15b39d5. The ss_hot runs were made the same way at abaed37 on 2026-12-23,
on SPICE tree 15b39d5, where the tt and ff_cold lines came out unchanged.

.. list-table:: tt (0.700 V, R ×1.0), fitted at 25 °C
   :header-rows: 2
   :widths: 6 12 10 22 12 10 22

   * - N
     - Locked at -40 °C, heated
     -
     -
     - Locked at 125 °C, cooled
     -
     -
   * -
     - Band, word
     - Lowest word
     - First loss
     - Band, word
     - Highest word
     - First loss
   * - 12
     - 7, 527
     - 24
     - held
     - 10, 514
     - 1003
     - 11 °C
   * - 13
     - 6, 500
     - 20
     - 117 °C, and again on return
     - 9, 528
     - 1003
     - 15 °C
   * - 14
     - 5, 427
     - 20
     - 95 °C, and again on return
     - 8, 516
     - 1003
     - 12 °C
   * - 15
     - 5, 603
     - 70
     - held
     - 7, 478
     - 1003
     - 1 °C
   * - 16
     - 4, 478
     - 20
     - 110 °C, and again on return
     - 6, 409
     - 1003
     - -16 °C, and again on return
   * - 17
     - 4, 639
     - 90
     - held
     - 6, 559
     - 1003
     - 22 °C
   * - 18
     - 3, 452
     - 20
     - 101 °C, and again on return
     - 5, 444
     - 1003
     - -7 °C
   * - 19
     - 3, 592
     - 59
     - held
     - 5, 581
     - 1003
     - 28 °C
   * - 20
     - 2, 358
     - 20
     - 74 °C, and again on return
     - 4, 424
     - 1003
     - -12 °C
   * - 21
     - 2, 474
     - 20
     - 110 °C, and again on return
     - 4, 544
     - 1003
     - 19 °C
   * - 22
     - 2, 597
     - 66
     - held
     - 4, 672
     - 1003
     - 50 °C, and again on return
   * - 23
     - 2, 724
     - 147
     - held
     - 3, 455
     - 1003
     - -4 °C
   * - 24
     - 1, 388
     - 20
     - 85 °C, and again on return
     - 3, 565
     - 1003
     - 24 °C

.. list-table:: ff_cold (0.735 V, R ×0.8), fitted at -40 °C
   :header-rows: 2
   :widths: 6 12 10 22 12 10 22

   * - N
     - Locked at -40 °C, heated
     -
     -
     - Locked at 125 °C, cooled
     -
     -
   * -
     - Band, word
     - Lowest word
     - First loss
     - Band, word
     - Highest word
     - First loss
   * - 12
     - 12, 496
     - 20
     - 107 °C, and again on return
     - 15, 313
     - 1003
     - -40 °C, and again on return
   * - 13
     - 11, 529
     - 20
     - 116 °C, and again on return
     - 15, 514
     - 1003
     - 12 °C
   * - 14
     - 10, 557
     - 20
     - 124 °C, and again on return
     - 14, 577
     - 1003
     - 27 °C
   * - 15
     - 9, 543
     - 20
     - 121 °C, and again on return
     - 12, 452
     - 1003
     - -3 °C
   * - 16
     - 8, 514
     - 20
     - 112 °C, and again on return
     - 11, 452
     - 1003
     - -4 °C
   * - 17
     - 7, 450
     - 20
     - 94 °C, and again on return
     - 10, 439
     - 1003
     - -7 °C
   * - 18
     - 7, 607
     - 53
     - held
     - 10, 592
     - 1003
     - 31 °C
   * - 19
     - 6, 510
     - 20
     - 111 °C, and again on return
     - 9, 540
     - 1003
     - 18 °C
   * - 20
     - 5, 383
     - 20
     - 74 °C
     - 8, 472
     - 1003
     - 2 °C
   * - 21
     - 5, 509
     - 20
     - 111 °C, and again on return
     - 8, 605
     - 1003
     - 34 °C
   * - 22
     - 5, 642
     - 77
     - held
     - 7, 509
     - 1003
     - 10 °C
   * - 23
     - 4, 465
     - 20
     - 98 °C, and again on return
     - 7, 634
     - 1003
     - 40 °C
   * - 24
     - 4, 581
     - 35
     - held
     - 6, 500
     - 1003
     - 9 °C

.. list-table:: ss_hot (0.665 V, R ×1.2), fitted at 125 °C
   :header-rows: 2
   :widths: 6 12 10 22 12 10 22

   * - N
     - Locked at -40 °C, heated
     -
     -
     - Locked at 125 °C, cooled
     -
     -
   * -
     - Band, word
     - Lowest word
     - First loss
     - Band, word
     - Highest word
     - First loss
   * - 12
     - 4, 601
     - 93
     - held
     - 6, 562
     - 1003
     - 24 °C
   * - 13
     - 3, 456
     - 20
     - 119 °C, and again on return
     - 5, 492
     - 1003
     - 6 °C
   * - 14
     - 3, 654
     - 129
     - held
     - 4, 389
     - 1003
     - -23 °C
   * - 15
     - 2, 443
     - 20
     - 113 °C, and again on return
     - 4, 558
     - 1003
     - 23 °C
   * - 16
     - 2, 608
     - 100
     - held
     - 3, 394
     - 1003
     - -22 °C
   * - 17
     - 1, 320
     - 20
     - 74 °C
     - 3, 542
     - 1003
     - 19 °C
   * - 18
     - 1, 451
     - 20
     - 118 °C, and again on return
     - 3, 705
     - 1003
     - 59 °C
   * - 19
     - 1, 593
     - 95
     - held
     - 2, 445
     - 1003
     - -8 °C
   * - 20
     - 1, 744
     - 186
     - held
     - 2, 577
     - 1003
     - 27 °C
   * - 21
     - 0, 324
     - 20
     - 78 °C
     - 2, 719
     - 1003
     - 62 °C
   * - 22
     - 0, 432
     - 20
     - 115 °C, and again on return
     - 1, 386
     - 1003
     - -26 °C, and again on return
   * - 23
     - 0, 545
     - 75
     - held
     - 1, 494
     - 1003
     - 4 °C
   * - 24
     - 0, 667
     - 151
     - held
     - 1, 613
     - 1003
     - 35 °C

Heated from -40 °C, the first loss fell between 74 and 117 °C at tt, between 74 and 124 °C at
ff_cold and between 74 and 119 °C at ss_hot, always at word 20. Cooled from 125 °C, it fell
between -16 and 50 °C at tt, between -40 and 40 °C at ff_cold and between -26 and 62 °C at
ss_hot, always at word 1003. No run parked. Each relock took 1,073 to 1,580 reference cycles
and landed 1 to 4 bands away.

How much drift a lock can absorb depends on where band search left its word. From the scaled
tables at the lock temperature, a loop locked at -40 °C can take a speed-up of at least 18.8% at
tt and 18.2% at ff_cold (both at N = 20) and 18.0% at ss_hot (N = 17) before its word reaches the
low end zone, and one locked at 125 °C a slow-down of at least 9.9% at tt (N = 22), 10.8% at
ff_cold (N = 23) and 7.9% at ss_hot (N = 21). The measured drift exceeds both in every band, so
the ratios with the least margin lose lock.

Mend
----

The RTL was not changed. The design review names two mends.

The first is a band change while tracking. When the integral word nears an end, but before lock
detection's end zone, the logic steps the band one code towards the target and moves the integral
word by the band step in the same reference edge, without leaving track or dropping ``locked``.
The difficulty is the size of that step against the precision it needs. Adjacent bands are 5 to
21% apart at mid code (from band 15 up to band 0), about 120 to 500 integral codes, while in
track the integral path moves the word by at most 0.03 to 0.04 code a cycle at the largest error.
We ran the model (``hakea.model.run`` by hand at 434cfc5 on the fitted sets of SPICE tree
15b39d5, with the Kp and Ki trimmed by a cold start at N =
12 and 24 at tt and ff_cold) from a preset word a few codes off the lock word, with no phase
error. A word 1 code off kept the TDC inside its range in every case, and 2 codes off in every
case but ff_cold at N = 12 with the word low, where the TDC sat at its end code for 57 cycles. 3
codes off held it there for 17 to 132 cycles in seven of the eight cases, where lock detection
declares the loss after 16. So the band step must be known to within 1 or 2 codes (about 0.05%)
at the word where the change happens, or the change must be followed by a short pull-in at
acquire's gains with lock detection's end count held. The step could come from band search's
counts of the two bands scaled by the trim's integral gain, but the DAC's curvature across
several hundred codes makes 2 codes hard to reach that way. Measuring the new band in track would
need a frequency count on it, which the loop cannot make without leaving lock. Either way it
needs new states in the sequencer and loop filter, new cases in the logic bench (a band change in
each direction at every corner), and this ramp rerun with the change in the logic's reference.

The second is a bias whose drift at fixed codes stays inside the margin above. With band search as
built, that means a drift under about 8% from -40 to 125 °C, the margin of a loop locked hot at
ss_hot, where the ring drifts 22 to 28% now. R8's own target, within 8% either way of 25 °C, allows
about 17% over the range, which is more than a loop locked hot can absorb at every ratio. That is a
change to the bias and the ring, and it is not attempted here.

Band change in track, in the ramp model
---------------------------------------

Before building the first mend in the logic we tried it in the ramp model, to learn how well the
band step must be known in the ramp itself. In track, when the integral word enters an end zone
(20 and below, or 1003 and above), the band moves by one towards the side that brings the word
back to mid code, so a low word goes to the next slower band. In the same edge the integral
register takes the word that runs the new band at the frequency of the old one. ``locked`` stays
asserted and lock detection keeps counting end codes as before. The model read that word exactly
from its own scaled tables at the temperature of the change, which the logic cannot do, and then
added a fixed error of E codes to it. Optionally the loop then ran 256 cycles at acquire's gear
(Kp ×4, Ki ×16 on the trimmed codes) before going back to its track gains. The change lived in
the ramp model's kernel alone, at e8230a1 (``python3 -m hakea.ramp run FIT DRIFT --band-change
--step-offset E --pull-in 256``), and was taken out again in the next commit. The logic's Python
reference and the RTL were not changed. ss_hot had no drift readings then, so the change was tried
at tt and ff_cold alone.

Every run below was made by hand at e8230a1 on 2026-12-23, on the fitted sets and drift readings
of SPICE tree 15b39d5, at every ratio N = 12 to 24 in both directions, so 26 runs a corner. A run
holds when ``locked`` stayed asserted from the first lock to its end. The largest \|e\| is the
TDC's largest error after the first change over the runs that held, where 8 is its end code.

.. list-table:: Runs that held lock, of 26 a corner, and the largest \|e\| after a change
   :header-rows: 1
   :widths: 22 14 12 12 12 12

   * - Step
     - Pull-in
     - tt held
     - tt \|e\|
     - ff_cold held
     - ff_cold \|e\|
   * - no band change
     - none
     - 6
     - no change
     - 3
     - no change
   * - exact
     - none
     - 26
     - 1
     - 26
     - 1
   * - 1 code high or low
     - none
     - 26, 26
     - 4
     - 26, 26
     - 4
   * - 2 codes high, low
     - none
     - 26, 26
     - 7
     - 23, 20
     - 8
   * - 3 codes high, low
     - none
     - 17, 15
     - 8
     - 4, 3
     - 8
   * - 4 codes high or low
     - 256 cycles
     - 26, 26
     - 4
     - 26, 26
     - 5
   * - 8 codes high or low
     - 256 cycles
     - 26, 26
     - 7
     - 26, 26
     - 8
   * - 12 codes high or low
     - 256 cycles
     - 26, 26
     - 8
     - 26, 26
     - 8
   * - 16 codes high, low
     - 256 cycles
     - 22, 23
     - 8
     - 23, 22
     - 8

With the exact step, lock held at every ratio in both directions at both corners. The runs
without a band change are the nine that held before, and their lines are the same as without the
change. The others changed band once, and a run locked hot could change twice, down a band on
the way out and back again on the way home. The largest step of a run was 166 to 445 codes at tt
and 109 to 327 codes at ff_cold, and the TDC never read more than 1 after it. With the step 2
codes off, the TDC reached its end code at ff_cold and sat there for 16 cycles in a row in 3 runs
(high) and 6 runs (low), which lock detection declares as a loss. A pull-in at acquire's gear
widens the margin to 4 codes with the TDC well inside its range. At 8 codes it touched its end
code for one cycle at ff_cold, and at 12 codes it stayed there for up to 11 cycles in a row, so
the margin there is nearly used up. The pull-in widens the loop's bandwidth about four times for
about 1 µs after each change.

The ring's settling after the band change is not modelled. The osc bench's ring_step_settle
figure, the largest distance left one reference cycle after a 32-code step, a 512-code step or a
band change, is at most 0.36% of the step (sign-off runs of a3a16e9 and ae107f1 on SPICE tree
3a73f75). For these band steps that is 0.4 to 1.6 codes for about one cycle, so it would use part
of the margin once at each change.

So the step must be known to 1 code at the loop's own gains, or to about 4 codes with the
pull-in, at the word and temperature of the change. We found no measurement in the logic that
reaches either, for these reasons.

- **Band search's counts.** One count of the 64-cycle window is 0.26% of the frequency at N = 24
  and 0.52% at N = 12. Near the low end zone the ring moves 0.052 to 0.060% a code, and near the
  high end 0.028 to 0.029%, so one count is 9 to 18 codes near word 20 and 4.5 to 10 codes near
  word 1003, more than the pull-in allows. Band search also counts only at mid code and only the
  two bands that bracket the target.
- **Curvature of the tuning curve.** At -40 °C the step from a band at word 20 is 50 to 156
  codes smaller than at mid code, so a step known at mid code or at the lock word does not carry
  to the end zone.
- **Temperature.** At word 20 the step from one band to the next moves by up to 23 codes between
  -40 and 125 °C (band 0 at ff_cold; 0.5 to 15 codes in the other bands, mostly alternating in
  sign from band to band), because the osc bench reads a different drift in each band. Even a step
  measured exactly at the lock temperature would miss by more than the pull-in allows at the
  other end in most bands.
- **The trim.** It sees only the lock band, near its lock word.
- **At the change itself.** The new band can only be measured while the ring runs on it, and
  then any part of the step not known beforehand is already a frequency error for the loop to
  absorb, which is what the table above measures. A word 25 codes off moves the TDC by about
  4.5 codes in one cycle, so even a one-cycle reading of the new band's slope needs a first
  guess that none of the above gives.

The mend is therefore not built. Holding lock this way needs a reading of the new band at the
word and temperature of the change before the switch, which the ring cannot give while it clocks
the converter on the old band. Measuring every neighbour during the cold start would need a
frequency lock and an acquisition on each, about 2.7 µs apiece by the architecture's budget,
against the specification's 10 µs for the whole cold start.
