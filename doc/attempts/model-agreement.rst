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

Every attempt below was run on the files of the sign-off run of a076050 (2026-12-20) at tt,
ss_hot and ff_cold, with the loop bench's analysis run again and no transistor simulation rerun.
Attempt 3 also ran the integral DAC's DC operating points at the 32 codes of the preset's unary
block, as the bench does now.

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
ring about 0.75 ppm a nanosecond (loop runs by hand on 2026-12-20). Next candidates: start
the transistor run with the bias filter at its running level, and read the add bank at the
codes the loop uses in the step (p from 6 to 19) rather than at +32.
