TDC step at ss_hot
==================

The TDC's step Δ is one inverter delay of its 16-tap line on DIV, loaded by a 1-fin gate on
every tap and by the input pair of each tap's sense amplifier. The project's own rows hold Δ
between 5 ps and 9 ps at every corner. The floor keeps the transistor run's 30 ps phase step
plus 8 ps of offset inside the range at ff_cold, and the ceiling holds the quantization. The TDC
bench reads 6.90 ps at tt, 9.99 ps at ss_hot and 5.15 ps at ff_cold, so ``tdc_delta_high``
misses at ss_hot. The corner spread is 1.94 (ss_hot over ff_cold), and both rows together need
1.8 or less. The gate loads took the spread from 2.1 to 1.75, and the drain precharge of the
sense amplifiers, which keeps the thresholds from moving with REF's low phase, raised it again
(failure notes "Sense amplifier thresholds moved with REF's low time" and "TDC step spread over
corners").

This page works out what the 9.99 ps costs in jitter and range, and whether a tap line with a
smaller spread is worth its redesign. It is an analysis. No circuit was changed and no tap-line
attempt is recorded yet, so the row stays open in the pending list with its 9.99 ps.

How the figures were made
-------------------------

``doc/tdc_step_cost.py`` ran by hand on 2026-12-23 on the code of e04218e (SPICE tree 15b39d5), with the cold start's
trace added, in Python alone (no ngspice, one core, about 6 minutes). It starts from the fitted
sets in ``tests/cases`` and from the noise estimate's model inputs at N = 12, 18 and 24 of the
same model bench runs (tt and ff_cold at 8a5eb14, ss_hot at fd0716b, SPICE tree 15b39d5), which
``tests/cases/copy_noise.py`` copied beside them. Its tables are the generated page "TDC step
figures" in the docs.

A faster line is modelled by moving every fitted threshold away from code zero's centre by the
same factor, so the zero code's offset stays where the TDC bench put it and the code widths keep
their measured DNL. Each case then goes through the same steps as the model bench:

- the chip's own cold start at each lock point, whose trim sets Kp and Ki for the new step,
- the linear loop at the plant's gains, with Δ²/12 a sample and the sources rebuilt from the
  noise estimate's model inputs,
- the noiseless model locked for 52,000 cycles, whose limit cycles go through the product jitter
  code,
- the edge-by-edge model with the estimate's noise, seed 1 as in the bench.

The row figure is the larger of the linear and the edge figure at the worst N, as for the
``jitter`` row. At the measured steps the script reproduced the bench's limit cycles and both
loop figures at all nine lock points within 1%, and it stops when they disagree.

We took three cases. "As measured" is each corner's own step. "Same line, faster" scales every
corner by 9/9.99, which is the line we would get by taking load off the taps. "Spread 1.8" is a
line that just meets both rows (9.00 ps at ss_hot and 5.00 ps at ff_cold), with tt kept at its
place between the ends in log(Δ), 6.48 ps.

Jitter
------

.. list-table:: Row ``jitter`` (estimate, larger figure at the worst N, ps rms)
   :header-rows: 1

   * - Case
     - Corner
     - Δ (ps)
     - Quantization (fs)
     - Limit cycles (fs)
     - Row figure
     - Margin to 5 ps
     - Margin to 4 ps
   * - As measured
     - ss_hot
     - 9.99
     - 629
     - 1697
     - 2.804
     - 2.20
     - 1.20
   * - Faster, spread 1.8
     - ss_hot
     - 9.00
     - 570
     - 1519
     - 2.675
     - 2.32
     - 1.32
   * - As measured
     - tt
     - 6.90
     - 444
     - 1448
     - 3.144
     - 1.86
     - 0.86
   * - Faster
     - tt
     - 6.22
     - 402
     - 1259
     - 3.033
     - 1.97
     - 0.97
   * - Spread 1.8
     - tt
     - 6.48
     - 414
     - 1220
     - 3.063
     - 1.94
     - 0.94
   * - As measured
     - ff_cold
     - 5.15
     - 331
     - 894
     - 3.432
     - 1.57
     - 0.57
   * - Faster
     - ff_cold
     - 4.64
     - 298
     - 769
     - 3.406
     - 1.59
     - 0.59
   * - Spread 1.8
     - ff_cold
     - 5.00
     - 320
     - 848
     - 3.447
     - 1.55
     - 0.55

At ss_hot the 9.99 ps step costs 0.13 ps of the row's 2.80 ps. The quantization falls with the step
(629 to 570 fs), and the limit cycles of the sigma-delta and the proportional path fall in about
the same ratio (1697 to 1519 fs), because the trim scales Kp and Ki with Δ and every limit-cycle
step is a fraction of a code. The edge-by-edge figure moves by 0.18 ps (2.464 to 2.288). Both are
small because the bias and the integral DAC (1.9 ps) and the ring (1.0 ps) do not depend on Δ at
all.

The worst corner of the row is ff_cold, not ss_hot, and there the step changes the figure by
less than the trim's rounding of Kp and Ki does. The 5.00 ps line reads 3.447 ps against 3.432 ps
for 5.15 ps. The row's worst figure over the corners is 3.41 to 3.45 ps in every case, so with
9.99 ps at ss_hot the row keeps 1.57 ps to its 5 ps and 0.57 ps to the stretch row's 4 ps.

Range
-----

The TDC resolves codes -7 to +7 and reads ±8 beyond, so its range is about ±8Δ. What the loop
needs from it falls into two kinds. Needs in time are fixed in picoseconds. The transistor run's
30 ps step plus 8 ps of offset must stay inside the range, and the locked phase error must stay
inside the lock detector's window (\|e\| ≤ 2, that is ±2Δ). Needs in codes scale with Δ by
construction: the trim fits ramps of 0.25 to 0.5 LSB a cycle over at least 24 cycles, acquire
ends on 16 quiet cycles, and the lead/lag latch gives the sign beyond the range over the whole
reference period.

.. list-table:: Range against the needs in time (estimate, ps, locked over 50,500 cycles at each N)
   :header-rows: 1

   * - Case
     - Corner
     - ±8Δ
     - Less 38 ps
     - Lock window ±2Δ
     - Locked phase error, rms and peak
     - Largest \|e\| locked
   * - As measured
     - ss_hot
     - 79.9
     - +41.9
     - 20.0
     - 2.51 and 7.9
     - 1
   * - Faster, spread 1.8
     - ss_hot
     - 72.0
     - +34.0
     - 18.0
     - 2.34 and 8.9
     - 1
   * - As measured
     - ff_cold
     - 41.2
     - +3.2
     - 10.3
     - 3.22 and 14.5
     - 3
   * - Faster
     - ff_cold
     - 37.1
     - -0.9
     - 9.3
     - 3.23 and 14.1
     - 3
   * - Spread 1.8
     - ff_cold
     - 40.0
     - +2.0
     - 10.0
     - 3.32 and 14.4
     - 3

A larger step only adds range. At ss_hot the 9.99 ps line holds ±80 ps, 42 ps more than the
phase step needs, and the locked loop never left codes -1 to +1 in 151,500 samples. Every
locked sample at every corner and in every case read inside the lock window except at ff_cold,
where 0.03 to 0.05% read ±3, and none came near the end codes that loss of lock counts. The floor
is the binding side. The faster line puts ff_cold at 4.64 ps, below the 5 ps row, and its ±37.1 ps
no longer holds the 38 ps that the transistor run needs. That is why the same line cannot simply
be made faster.

The cold starts show the needs in codes. At each case and corner we ran 96 seeded starts (N = 12,
18 and 24, the eight residues of the design review's start-up cases, four start phases) with
the estimate's noise on.

.. list-table:: Seeded cold starts, worst start and slips of all 96 starts (estimate)
   :header-rows: 1

   * - Case
     - Corner
     - Acquire cycles, at an end code
     - Slips in acquire
     - Largest track error, ps (codes)
     - Second attempts
     - Slowest lock (us)
   * - As measured
     - ss_hot
     - 383, 319
     - 2
     - 104.6 (10.5)
     - 1
     - 9.98
   * - Faster, spread 1.8
     - ss_hot
     - 380, 318
     - 1
     - 92.0 (10.2)
     - 0
     - 6.74
   * - As measured
     - ff_cold
     - 474, 396
     - 7
     - 69.5 (13.5)
     - 4
     - 16.38
   * - Faster
     - ff_cold
     - 444, 396
     - 2
     - 63.7 (13.7)
     - 0
     - 7.33
   * - Spread 1.8
     - ff_cold
     - 560, 489
     - 6
     - 69.4 (13.9)
     - 4
     - 11.80

Acquire spends most of its cycles at an end code in every case, since frequency lock leaves up to
1% of error (40 ps a cycle), and it pulls in on the lead/lag latch's sign. Its length and the
samples it spends saturated do not follow Δ. Track starts where the trim's open-loop ramps left the
phase. Its largest error came within its first three samples in the worst starts at tt and ss_hot,
10 to 14 codes out whatever the step, and no start slipped a cycle in track. The starts that needed
a second attempt and the slow locks follow the trim's failures under noise (failure note "The trim
fails under noise and the start tries again"), which the model bench sees at every corner. Here
they come at 5.15 and at 5.00 ps at ff_cold alike, and 96 starts cannot show whether the step moves
their rate.

Result
------

The 9.99 ps at ss_hot costs 0.13 ps of integrated jitter there and leaves the ``jitter`` row
with 2.20 ps of margin at ss_hot and 1.57 ps at its worst corner. It gives more range, not less,
and the needs in codes do not move. No row of the specification is nearer its limit with 9.99 ps
than with 9 ps. The project's 9 ps row still misses, and it is not eased.

The figures above were run with the trim of e04218e. Once the trim's third ramp was kept, the
fitted sets and noise inputs were copied again from the model bench runs at 7a32c4d and 19af949
(2026-12-23, SPICE tree 15b39d5), and ``doc/tdc-step-figures.rst`` was written again from them. At
ss_hot the row then reads 2.793 ps with the measured step against 2.670 ps with a 9 ps line, a
cost of 0.12 ps, and ff_cold stays the worst corner at 3.43 ps.

Tap line with a smaller spread
------------------------------

Meeting both rows needs the spread cut from 1.94 to 1.80, a 7.2% cut with no margin at either end.
With 0.1 ps at each end (5.1 and 8.9 ps) it needs 1.745, a 10% cut. The TDC bench's crossings read
7.95 ps slow and cold and 6.82 ps fast and hot at 0.665 V, so temperature accounts for a factor of
1.26 at the slow process and, with the supply lowered too, 1.32 at the fast one. The taps carry no
kit capacitors, so nearly all of the spread is the devices' own drive.

These are the circuit changes we looked at:

- **Precharge with less effect on the tap load.** The gate loads alone gave 1.75, within 1.8 by 3%.
  Since the precharge raised the spread, the input pair's load on the taps most likely depends on
  the state of its drains while DIV runs down the line. A precharge that leaves the drains as they
  were during that transit, or a smaller input pair with more gate load in its place, could recover
  part of the 0.19. The input pair sets the sense amplifiers' offset, and the static phase error
  row reads 5.10 ps at 3σ at ss_hot against its 10 ps limit, so some of that room could be spent.
  It is the smallest change.
- **A servo of the line to the reference.** A replica line locked to a fraction of the REF
  period, driving the taps' supply or their starving current, removes process, supply and
  temperature together. It adds an analog block, a start-up step and a new source of noise on
  the thresholds, and it changes the architecture.
- **A load trimmed by the logic.** Switched gate loads on every tap, chosen at start-up from a
  reading of Δ against the REF period, would hold Δ within one load step. It needs a way to read
  Δ, new registers and a sequencer state, and it also changes the architecture.

Starved taps on the constant-gm bias were not taken further. The bias current moves with the
±20% resistors in the same direction as the devices (high at ff_cold, low at ss_hot), so it
would widen the spread.

None of these has been tried yet, and this page changes no SPICE. Each candidate needs the TDC
bench at the three corners and its crossings, the static phase error over its mismatch seeds, the
model bench's refit with bisected thresholds and the loop bench, and the servo and the trimmed load
need the design review for an architecture change first. The analysis above says what such a line
would buy: 0.13 ps of jitter at ss_hot and nothing that a row of the specification sees. The
precharge change is the one to try first if the row is attempted.
