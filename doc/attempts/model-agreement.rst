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
on 2026-12-21 (``signoff sim signoff/hakea.toml loop --corner C``, schematic).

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
ring about 0.75 ppm a nanosecond (loop runs by hand on 2026-12-20).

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
