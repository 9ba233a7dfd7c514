Model against the transistor loop
=================================

The row ``model_agreement`` holds the model's total frequency word within 20% of the transistor
run's over the 40 cycles after the 30 ps step. The word is the integral register with its
fraction through the prerun's Hz per code, plus the running sum of p through the sweep's Hz per
code, taken from the preset on and normalised to the transistor word's peak. The figure is the
largest distance between the two words in any cycle. The loop bench runs the model with its own
readings: the ring at the preset from the prerun, the proportional DAC from the oscillator sweep,
the TDC's 16 thresholds from the transfer sweep moved to where the run's own readings put them,
the run's first DIV edge and its REF edges, and the same Kp, Ki and preset as the co-simulated
logic. The transistor run's integral register is rebuilt from its errors with the logic's
arithmetic, and its p is read from the run. Before the comparison the bench moves the model's
resting phase by half a TDC step either way and its thresholds by 2 ps either way, and prints the
largest change of the figure as ``trajectory_sensitivity_pct``.

Attempts 1 to 3 were run on the files of the sign-off run of a076050 (2026-12-20) at tt, ss_hot
and ff_cold, with the loop bench's analysis run again and no transistor simulation rerun.
Attempt 3 also ran the integral DAC's DC operating points at the 32 codes of the preset's unary
block, as the bench does now. Attempts 4 and 5 ran the loop bench whole at each corner by hand
on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1) (``signoff sim signoff/hakea.toml loop --corner C``, schematic), and attempt 6 on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model's proportional DAC and integral DAC
     - tt
     - ss_hot
     - ff_cold
     - Sensitivity
   * - 1
     - One gain, the sweep's mean over -32 to +32 codes; the prerun's line for the integral DAC
     - 88.5%
     - not run
     - not run
     - 28.1% (tt)
   * - 2
     - Each bank's own gain from the sweep (add bank from 0 to +32, remove bank from -32 to 0)
     - 61.2%
     - 9.0%
     - 55.6%
     - 17.6 to 23.0%
   * - 3
     - As 2, with the integral DAC's own steps inside the preset's unary block, placed by each
       code's DC current on the prerun's two readings (kept)
     - 61.2%
     - 9.0%
     - 53.2%
     - 17.6 to 23.0%
   * - 4
     - As 3, with the transistor run's operating point drawing the prerun's running supply
       current, so that vdd and pbias start at their running levels (not kept)
     - 35.2%
     - 45.5%
     - 58.0%
     - 3.5 to 19.6%
   * - 5
     - As 3 (attempt 4 taken back), with the integral DAC of resistor cells and its 2048-fin
       cascode in the circuit (kept)
     - 14.5%
     - 46.7%
     - 3.8%
     - 11.1 to 32.0%
   * - 6
     - As 5, with every run after the rest sweep started from an operating point at the loop's
       running supply (kept)
     - 27.87%
     - 35.03%
     - 9.81%, and 20.001% with pbias set for the start
     - 10.4 to 26.0%

The sensitivity check fails at every corner (at most 5% is needed), so the comparison itself is
not yet robust. In these 40 cycles one TDC code carries a large share of the step, and the running
sum of p keeps every cycle in which the two loops read their codes one cycle apart.

At tt the model and the transistor run read the same codes for the first seven cycles. From
there the transistor's DIV moves about 0.35 ps a cycle further than the model's while p is 19,
and about 0.4 ps a cycle further in the settled tail with p at 0. Both are the ring running
about 90 to 100 ppm slower than the prerun's reading at the preset. The DAC's own steps are not
the cause (attempt 3: the nominal DAC is linear to 0.003 LSB across codes 623 to 639). The tail
matches the slow relaxation of pbias after the run starts from the operating point, whose supply
current differs from the running one: about 30 uV of pbias over 130 ns at ss_hot, which moves the
ring about 0.75 ppm a nanosecond (loop runs by hand on 2026-12-20 (commit and SPICE tree not recorded; written down with 6a29714)).

Attempt 4 started the transistor run from an operating point that draws the prerun's running
current (a source of 0.10 to 0.21 mA on vdd in the operating point alone), which moved pbias by
60 to 160 uV. At tt the figure fell to 35.2% and its sensitivity to 6.8%, and the first code
read the whole step (-4 at tt, against -3 before). But the prerun, which gives the preset, still
started from the old operating point, so the ring ran off its preset by about 13 proportional
codes at ff_cold, and the transistor loop took 42 cycles to settle there (against the
specification's 32). The change was taken back. A preset and a transistor run that both start
from the running state, for example a prerun from the corrected operating point, is the next
candidate, with the add bank read at the codes the loop uses in the step (p from 6 to 19).

Attempt 5 is the loop with the integral DAC of resistor cells (``doc/attempts/idac-carries.rst``),
whose sweep and prerun now agree in code slope within 1.8% at every corner. The figure meets
the row at tt and ff_cold but not at ss_hot, and the sensitivity check still fails at every
corner, so the row stays open.

The whole loop's runs then moved to a 2 ps maximum step for CI time, which is not an attempt at
this row. In the sign-off run of cf79b9e the figure was 8.2% at tt, 44.1% at ss_hot and 5.8% at
ff_cold, with a sensitivity of 12.5, 30.0 and 11.4%, so the row stays open as before.

The integral DAC's cascode gate then ran at eight times its current to cut its noise (failure
note 55), which is not an attempt at this row either. In the first sign-off run after it (424c26a,
2026-12-22, SPICE tree 15b39d5) the figure was 8.7% at tt, 13.0% at ss_hot and 7.1% at ff_cold,
with a sensitivity of 10.3, 8.9 and 11.6%, and the row is met at every corner. The transistor
ring's drift off the prerun's reading came from the bias network relaxing after the operating
point, and a stiffer cascode gate is the likely reason it moved; the sensitivity is still near
10%, so the margin to the 20% row is about one step of that check.

The oscillator sweep then read its first setting 6 ns later (failure note 58), which is not an
attempt at this row. Its slope sets Ki, which fell by 6.9% at ss_hot, where the rest sweep also
moved the slope codes from 618 to 614. In the loop bench run by hand at each corner at commit
075b8bb (2026-12-22, SPICE tree 15b39d5, schematic) the figure was 25.1% at tt, 33.1% at ss_hot and 12.9% at ff_cold, with
a sensitivity of 16.4, 22.5 and 9.0%. At tt and ss_hot the two loops read the same codes down to
e = -1, and then the transistor run reached e = 0 six and seven cycles before the model. That is
the tail where the earlier runs found the transistor ring slow of the prerun's reading, and it was
not looked into further here. The row is open again at tt and ss_hot.

The model's TDC then took the thresholds of codes -4 to +4 bisected to 0.25 ps (failure note 64),
which is part of the attempt that M3 of the design review asks for, not the whole of it. In the
loop bench run by hand at each corner at commit 3039a6c (2026-12-23, SPICE tree 15b39d5,
schematic) the figure was 25.65% at tt, 27.81% at ss_hot and 12.54% at ff_cold, with a
sensitivity of 15.9, 27.2 and 7.1%, and the transistor runs settled in 9, 7 and 12 cycles. The row stays open at tt and ss_hot until both runs start from
the same running state.

Attempt 6 starts the prerun, the sweep and the transistor run from the same running state. After
the rest sweep, a 17.5 ns open-loop run of the whole loop at the slope codes reads the running
supply current over two reference periods. The operating point, with the ring's nodes held,
draws more than that (55 µA at ss_hot, 92 µA at tt and 222 µA at ff_cold). Every later operating
point is therefore solved with the supply source moved by that difference's drop across the supply
network's 1 ohm, and each run starts with the supply inductor at the running current. No source
is added to any run. At the running supply the operating point's vdd moved by 55, 91 and 219 µV,
and pbias by 33, 62 and 160 µV. The bench now prints ``pbias_drift_uv``, the largest move of
vdd - pbias (a reference period's mean) from the transistor run's first period, and the project's
row ``pbias_drift`` holds it to 5 µV. That bound comes from the earlier runs at ss_hot, where
30 µV moved the ring about 100 ppm. A drift of 5 µV over the 40 cycles then leaves DIV about
1.3 ps off the prerun's ring, a fifth of a TDC step at tt.

The runs by hand were ss_hot at fd89f29, then tt and ff_cold at fdce2fc, which adds tests and
an input check (SPICE tree 15b39d5, schematic, one at a time):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``trajectory_error_pct``
     - 27.87
     - 35.03
     - 9.814
   * - ``trajectory_sensitivity_pct``
     - 15.43
     - 25.99
     - 10.44
   * - ``pbias_drift_uv``
     - 3.823
     - 1.959
     - 6.352
   * - Transistor run's start off the prerun, in vdd - pbias
     - -2.97 µV
     - +0.99 µV
     - -1.96 µV
   * - ``sweep_frequency_gap_pct``, ``sweep_slope_gap_pct``
     - 0.0159, 0.177
     - 0.0162, 0.417
     - 0.0099, 0.138
   * - ``count_errors``, ``sign_errors``, ``settle_cycles``
     - 0, 0, 9
     - 0, 0, 7
     - 0, 0, 13
   * - Supply run, transistor run
     - 99 s, 15.7 min
     - 91 s, 17.3 min
     - 109 s, 17.6 min
   * - Bench CPU time, wall time
     - 1476 s, 22.7 min
     - 1562 s, 24.0 min
     - 1632 s, 25.3 min

Every other row of the loop bench was met at every corner. ``pbias_drift`` was met at tt and
ss_hot and missed at ff_cold, where the operating point's correction was largest (160 µV of
pbias). Through the filter's time constant of about 0.5 µs, 6.35 µV over the 160 ns run points to
some 20 µV still left at the start, which the next paragraph explains. There the transistor ring at
code 599 ran 17 ppm fast of the prerun's line early in the settled tail and 77 ppm fast at its
end. The prerun's own vdd - pbias moved by 0.13 to 0.40 µV over its first window. At tt the
transistor ring at p = 0 ran within 5 ppm of the prerun's line at its code, and within 15 ppm at
ss_hot, against 90 to 100 ppm before. The figure met the row at ff_cold (9.81%) and rose at tt
and ss_hot all the same. Both loops read the same first code at tt and ss_hot, and the transistor run
reached e = 0 five cycles before the model at ss_hot and four at tt.

The drift left at ff_cold came from the start itself. In each transistor run vdd - pbias fell
from the operating point's level within the first reference period (by 20 µV at ss_hot, 23 µV at
tt and 28 µV at ff_cold) and then relaxed back toward it through the filter. The supply run shows
the same fall (27.1 µV at ff_cold), because pbias follows the supply's own step through its
filter capacitor and only the start's own charge on the filter moves vdd - pbias. Where that
charge comes from was not looked into. From f03a3c1 on, pbias and the filter's other node start
lower by the supply run's fall, so that the start leaves them at their running level. The loop
bench at ff_cold with that change (f03a3c1, SPICE tree 15b39d5, schematic, run by hand on
2026-12-23) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
   * - ``trajectory_error_pct``, ``trajectory_sensitivity_pct``
     - 20.001 (printed as 20), 13.97
   * - ``pbias_drift_uv``
     - 0.187
   * - Transistor run's start off the prerun, in vdd - pbias
     - -1.02 µV
   * - ``sweep_frequency_gap_pct``, ``sweep_slope_gap_pct``
     - 0.0103, 0.064
   * - ``count_errors``, ``sign_errors``, ``settle_cycles``
     - 0, 0, 12
   * - Supply run, transistor run
     - 100 s, 18.6 min
   * - Bench CPU time, wall time
     - 1692 s, 26.4 min

pbias now holds within 0.2 µV over the run at ff_cold, and the prerun's vdd - pbias moved by
0.05 µV over its first window. The agreement rose to 20.001%, which misses the row. The bench
printed its figures with four digits, so it showed 20 and the row read as met. The figure above
is the bench's analysis run again on that run's own files. The bench now prints six digits
(39ef7da). ss_hot was not run with the start's correction, and a run at tt with it (bccbf6c)
had not ended when this was written.

The cause is the model's proportional DAC (failure note 70). Its add bank is the sweep's step to
p = +32, the DAC's largest bit alone, which moves the ring 1.3 to 1.5 times less a code than the
codes from 6 to 25 that the loop uses in the step. With only the add bank changed, and the bench's
analysis run again on each run's own files, the figure fell to 0.01% at ss_hot with 190 kHz a code
and to 3.5% at tt with 160 kHz a code, against the sweep's 134.7 and 121.4. At ff_cold, in the
run with the start's correction, it fell from 20.001% to 1.9% with 110 kHz a code, against the
sweep's 90.8. Those gains come from the transistor run itself, so they only locate the error.
Both changes are kept, because they take the drift out of the comparison, and the row stays open.
The next attempt is the proportional DAC read at the codes that the loop uses, bit by bit, in the
loop bench's sweep, with the model taking those steps.

The row was met by the circuit rather than by the bench. With the proportional DAC made binary
(failure note 78, SPICE tree 0373f54), its step to ±32 gives the gain a code of the small codes,
and the loop bench's sweep (schematic) read 154.5 kHz a code at tt, 198.4 at ss_hot and 109.8 at ff_cold. In
the sign-off run of d080ee9 (2026-12-24, fresh clone) the figure was 9.70% at tt, 0.056% at
ss_hot and 16.62% at ff_cold, inside the 20% row at every corner, and the transistor runs settled
in 8, 6 and 12 cycles. The sensitivity check still fails at every corner: 12.9% at tt, 21.3% at
ss_hot and 4682% at ff_cold, the largest change of the figure over the four moved runs, so the
comparison is still not robust to half a TDC step of resting phase or 2 ps of thresholds.
