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

Before the 40-cycle transistor run was built, ``benches/slice.py`` timed a 2 ns slice of the
assembled closed loop (every block on transistors, 760 FinFETs, the logic co-simulated, trap with a
1 ps maximum step) at each corner. The projection scales the slice to the 172 ns that a 40-cycle
run takes with its two free-running cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points
     - Iterations
     - Seconds
     - Seconds per point
     - Iterations per point
     - Projected minutes
   * - tt
     - 2034
     - 6297
     - 38.7
     - 0.0190
     - 3.10
     - 55.5
   * - ss_hot
     - 2034
     - 6185
     - 29.4
     - 0.0145
     - 3.04
     - 42.2
   * - ff_cold
     - 2037
     - 6478
     - 39.1
     - 0.0192
     - 3.18
     - 56.1

An OSDI BSIM-CMG device costs about 8 us for each Newton iteration, and the 449-device TDC is
more than half of the deck. Every corner projects over 30 minutes, so the loop bench uses the
two-run fallback of the plan:

* the settling run (``settle``): behavioural ring and divider fitted at the corner, with the
  REF buffer, the TDC and the supply network on transistors and the logic co-simulated, 40
  reference cycles with the 30 ps step at cycle 4. It gives ``settle_cycles``.
* the transistor run (``transistor``): every block on transistors, started in lock, the 30 ps
  step at cycle 2 and 26 cycles after it. It gives the spur over its last 24 cycles, the power,
  the divider's count and the sign of the correction.

The behavioural ring is fitted from the loop's own open-loop runs at that corner: its frequency at
the preset codes from DIV's period, and its DAC gains from a short oscillator sweep.

Step 3: presets and gain ramps on transistors
---------------------------------------------

The loop bench first finds the band and integral code for 6 GHz with the oscillator sweep, then
refines the code with up to three open-loop preruns of the whole loop, each a secant step. In the
sign-off run of 2026-12-20 the presets were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Integral code
     - Ring in the last prerun
     - Prerun (points, iterations, seconds)
   * - tt
     - 2
     - 665
     - 5.99834 GHz
     - 8567, 29529, 227
   * - ss_hot
     - 0
     - 275
     - 6.00145 GHz
     - 8574, 28153, 193
   * - ff_cold
     - 4
     - 555
     - 6.00011 GHz
     - 8567, 30947, 204

The oscillator sweep reads about 1.3% above the whole loop at the same codes, and its code slope
(1.62 MHz a code at tt) is 15% below the loop's own (1.90 MHz), which is why the preruns are
needed.

The three open-loop ramps (integral DAC up and down, proportional DAC up) then failed at every
corner. Every ramp fell towards the early end code whichever way its DAC was stepped, and left the
TDC's range after 3 (tt) to 11 (ss_hot) cycles, short of the 24-cycle fit. Reading DIV's edges
in the tt ramp showed the cause: after the transient starts from the operating point, DIV's
period moves from 20.6 ps long to 18.8 ps short of 4 ns with a time constant near two reference
cycles. The preruns end inside that transient, so the preset they measure is 0.3 to 0.5% slow
against the settled ring, and the settled drift of about 2.7 LSB a cycle swamps the 0.35 LSB a
cycle that the ramps aim at.

A 44 ns open-loop run at tt (band 2, code 665) traced the settling further. DIV's period went
20.9, 6.3, -3.4, -9.5, -13.4, -16.0, -17.7, -18.9 and -19.6 ps from 4 ns, cycle by cycle, while
the supply (697.9 mV), pbias (273.0 mV) and vring (381.0 to 381.6 mV after the first 4 ns) held
still. The operating point puts vring at 524 mV with the ring balanced, so the nodes that move
are most likely the floating plates of the band capacitors whose switches are off. They start at
their operating-point levels and are pumped by the off switches' junctions once the ring swings,
which changes those junctions' capacitance over about eight nanoseconds.

The next step is to let the loop run free for about eight reference cycles before the aligned
edge, or to start those plates from their running levels, and to read the preset from the
settled tail of the prerun. The closed-loop runs (steps 4
and 5 below) have not been reached on transistors yet.

Step 4: TDC on transistors (settling run)
-----------------------------------------

The settling deck (``hakea.loopdeck.settling_deck``) ran once by hand at tt for 8 reference
cycles, with a preset 1.2% off, to check the deck: the operating point, the
co-simulated logic and the TDC's reading all worked, at 8 seconds of CPU for each nanosecond.
Its lock after the step has not been run.

Step 5: every block on transistors (transistor run)
---------------------------------------------------

Not reached yet. The deck is the one that ``benches/slice.py`` timed in step 2.
