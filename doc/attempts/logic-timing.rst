Logic timing on ASAP7
=====================

The row ``logic_setup_slack`` holds the routed logic's worst setup slack at or above 0 ns at the
slow and the fast corner, with the constraints of the flow unchanged: REF at 4000 ps with 100 ps
of setup uncertainty, the prescaler's output at 333 ps with 20 ps, and a 5% derate on every cell
and net. The first routed run missed by 2.012 ns for two reasons, which the failure note "The TDC
word's half-cycle path and the counter's increment miss setup at the slow corner" gives.

How the logic meets REF's half period
-------------------------------------

The TDC retimes its word on REF's falling edge, and sample n must set both DAC codes at REF rise
n+1 (Design review, R4). The loop's registers therefore see ``q`` and ``lead`` half a period, less
the TDC's 150 ps and the uncertainty, before they capture. That is about 1.7 ns, where an adder
tree that counts the 16 taps takes about 0.7 ns at the slow corner. Everything else that these
registers read is registered and known from the rising edge, and the error takes only 17 values
(-8 to +8). So we compute, from the registers, the next value of every register for each of the 17
codes on full-cycle paths, and after the falling edge we only decode the code one-hot (``select``)
and pick one candidate. The one-hot code comes from the taps sorted by a network of AND and OR
pairs, ten gates deep, since ``sorted[j]`` set and ``sorted[j+1]`` clear means exactly j + 1 taps.
Every register holds exactly the value it held before at every edge, reset included.

.. list-table:: What is computed for every code and picked after the falling edge
   :header-rows: 1

   * - Module
     - Computed for every code
     - Picked by ``select``
   * - ``loop_core``
     - p, the integral word, the sigma-delta's accumulator and its 10-bit word
     - 51 bits. The 31 unary bits are decoded from the picked word's five MSBs.
   * - ``gain_trim``
     - whether the step grows (the travel from the start code and the pair rule), and both ramp
       sums with the code added
     - 29 bits, both sums and the growth. The end test and the sign come from ``select`` directly.
   * - ``gain_trim``
     - the dithered hold word and dither for each of the nine offsets the next state can hold
       (none, or either step kept, halved, doubled or set to the first integral step)
     - 26 bits, picked by the change the next state makes to the step

Three restructurings of the arithmetic keep the full-cycle paths inside 4 ns, because with every
code's candidate in parallel they became the longest paths. In ``loop_filter`` the level is one
three-term sum (integral, Ki times e, and the gear excess), saturated once. That is exact
because the excess always has the sign of the step. ``loop_core`` runs the sigma-delta on the
unsaturated level beside its two end values, so the saturation picks among three words rather
than feeding the accumulator's add. The trim's divider takes its three quotient bits a clock in
one radix-8 step against registered multiples of the divisor, one subtraction deep rather than
three in a row, with the same bits and latency.

The prescaler-cycle counter now counts 4 bits in Gray code with a parity flop, so every next bit
is its own flop XORed with an AND of at most three others. ``count_sync`` extends it in the REF
domain: the new low 4 bits replace the old ones and carry into the upper 8 bits when they come
out smaller. The prescaler runs at most 12 cycles a REF period (3 GHz against 250 MHz), and a
sample can miss at most the one bit in flight, so consecutive readings differ by 0 to 13, inside
the counter's 16. On every case of the logic bench the extended count equals the old 12-bit count
at every edge (the 55 cases run in the Python logic by hand on the working tree that became
3bb4551, largest step 9 a cycle).

The logic bench (``signoff sim signoff/hakea.toml logic``, by hand at b9b182c on 2026-12-23)
reads 0 failures and 0 reset unknowns. New tests hold the design to the old behaviour where the
benches did not reach: ``loop_core`` against the Python loop for all 17 codes in and out of gear
from presets at and near both integral ends, ``count_sync`` across its 16-cycle and 4096-cycle
wraps with known counts (steps 0, 1, 12, 13 and 15, and a lost step of 16), the divider against
the floor quotient with its latency, and ``tdc_decode`` on every TDC word and latch value.

The cost is area. Synthesis maps 22,719 cells (2,489 µm²) where it mapped 11,748 (1,377 µm²),
most of it in the 17 candidates of ``loop_core``.

Timing of the synthesised netlist
---------------------------------

Each change was first timed on the synthesised netlist alone, which takes about a minute: the
flow's synthesis (``make synth``) and then OpenSTA at the slow corner with the flow's constraints,
ideal clocks and no wires. These runs were by hand on 2026-12-23 on working trees between
d7fbf9e and b9b182c (SPICE tree 15b39d5, which the flow does not read). Steps 5, 7 and 8 are
the code of 3bb4551, fa1f3d7 and b9b182c.

.. list-table:: Synthesised netlist at the slow corner
   :header-rows: 1

   * - Step
     - Change
     - Worst slack
     - Where
     - Cells
   * - 0
     - The design of 2d7f73d (from the failure note)
     - -2.32 ns
     - integral DAC's unary registers
     - 11,748
   * - 1
     - ``loop_core`` picks among the 17 codes' next values
     - -1.848 ns
     - the trim's hold word, from ``q``
     - 18,397
   * - 2
     - The trim picks its step growth, sums and hold word
     - -0.485 ns
     - ``loop_core``'s unary registers, a full-cycle path through two adds and two saturations
     - 23,021
   * - 3
     - As 2, with the 4-bit counter and the flow's full-adder mapping off (``ADDER_MAP_FILE``
       empty)
     - -0.025 ns
     - the trim's dither, from ``q``
     - 27,646
   * - 4
     - As 3 with the full-adder mapping on, and the level as one saturated three-term sum with
       the sigma-delta beside its ends
     - -0.021 ns
     - the trim's hold word, from ``q``
     - 21,492
   * - 5
     - The hold word picked by the step's change rather than by comparing steps; the Gray counter
       with a parity flop
     - -0.019 ns
     - the trim's divider, a full-cycle path
     - 21,109
   * - 6
     - As 5, with the full-adder mapping off
     - +0.050 ns
     -
     - 26,035
   * - 7
     - The radix-8 divider
     - +0.062 ns
     - (the worst path from ``q``: +0.239 ns)
     - 22,567
   * - 8
     - The one-hot code from the sorted taps
     - +0.062 ns
     - (the worst path from ``q``: +0.347 ns)
     - 22,719

The flow's full-adder mapping was left on, since the RTL meets timing with it and it saves 3,500
cells.

Flow runs
---------

Every run below is the flow bench by hand (``signoff sim signoff/hakea.toml flow``) on two
threads, on 2026-12-23, SPICE tree 15b39d5.

.. list-table:: Flow bench runs
   :header-rows: 1

   * - Run
     - Commit
     - Change
     - Setup, slow
     - Setup, fast
     - Hold
     - Route violations
     - Power
     - CPU
     - Wall
   * - 0
     - 2d7f73d, ed16a18
     - The design before this page
     - -2.012 ns
     - -0.030 ns
     - 0.022 ns
     - 0
     - 1.56 mW
     - 38.2, 39.3 min
     - 20.8, 21.4 min
   * - 1
     - 3bb4551
     - Step 5 above
     - -0.012 ns after clock tree synthesis (stopped there)
     -
     -
     -
     -
     - 5.8 min to there
     - 6.7 min
   * - 2
     - fa1f3d7
     - Step 7 above
     - -0.049 ns
     - +0.194 ns
     - 0.020 ns
     - 0
     - 2.49 mW
     - 57.1 min
     - 31.0 min
   * - 3
     - b9b182c
     - Step 8 above
     - +0.028 ns
     - +0.194 ns
     - 0.020 ns
     - 0
     - 1.77 mW
     - 59.9 min
     - 32.6 min

Run 1 was stopped after clock tree synthesis, where the repair left the trim's divider 12 ps
short (-96 ps in total over its remainder bits). The flow does no repair after global routing
(``SKIP_INCREMENTAL_REPAIR``), so the rest of the run was not waited for. Its prescaler domain
had 47 ps to spare.

Run 2 met setup everywhere after clock tree synthesis (worst slack 0 ps after the repair, REF's
shortest period 3922 ps). The routed netlist, with its clock tree and wires, read about 290 ps
less on the trim's hold word on its path from ``q`` than the synthesised netlist, which had 239 ps
to spare there. Most of that path was the adder tree that counts the taps (about 0.7 ns). Every
register of the loop and the trim waits for the one-hot code, so ``tdc_decode`` now forms it from
the taps sorted by Batcher's odd-even merge network (63 AND/OR pairs, ten gates deep), where
``sorted[j]`` is set when at least j + 1 taps are. The error itself still comes from the count. On
the synthesised netlist the worst path from ``q`` went from 239 to 347 ps of slack, with 152 more
cells.

Run 3 meets the row with 28 ps at the slow corner, again on the trim's hold word from ``q``, and
194 ps at the fast corner. The prescaler domain has 55 ps to spare. Hold is 0.020 ns at the fast
corner, as before. The routed cells take 2,571 µm² at 42% utilization. The detailed router took
47.6 of the run's 59.9 CPU-minutes, against 27 of 38 for the design before, and it starts
from about 4,700 violations rather than 2,400.
