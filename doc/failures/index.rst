Design failures
===============

These are the design failures met during bring-up, one note each.

.. list-table::
   :header-rows: 1
   :widths: 6 20 74

   * - No.
     - Block
     - Summary
   * - 01
     - restore
     - A 50 kohm feedback resistor put the high-pass corner near 9 GHz and was raised to 2 Mohm.
   * - 02
     - prescaler
     - Charge sharing in the first stages made it divide by 3 and 4. The clock PMOS now sits
       next to the output node.
   * - 03
     - divider bench
     - No operating point with restore and prescaler together. Runs start from the restore's
       bias with uic.
   * - 04
     - counters
     - Logic inside the flops shared charge and dropped a count for S = 2. Static gates now sit
       ahead of plain flops.
   * - 05
     - divider bench
     - A false count of 21 for N = 22. The count now starts 2 input cycles after the change.
   * - 06
     - divider bench
     - Duty read about -1.5% off while the restore settled. The initial charge now matches and
       the reading waits 3 ns.
   * - 07
     - buffer
     - A 17.8 ps edge at ss_hot against 15 ps, fixed with a 48P/40N output stage.
   * - 08
     - refbuf
     - Edges of 24 to 40 ps into 12 fF, fixed by resizing to 6/4 and 24/18 fins.
   * - 09
     - loop logic co-simulation
     - A 43-bit port through ivlng read as 0. The outputs are now split into 31-bit and 12-bit
       ports.
   * - 10
     - loop logic synthesis
     - The wrapper hid loop_core from Yosys and is now guarded by ```ifndef SYNTHESIS``.
   * - 11
     - behavioural TDC
     - The default 1 ns delay of d_dff made the word a cycle late. Its delays are now 1 ps.
   * - 12
     - loop filter
     - Ki times e was unsigned until Ki was marked signed before the multiply.
   * - 13
     - logic testbench
     - ``$countones`` in Icarus 13 gave false unknowns. Each output is now tested with
       ``$isunknown``.
   * - 14
     - behavioural loop bench
     - ``linearize`` takes no step. The grid comes from the transient's step.
   * - 15
     - edge tests
     - ``pytest.approx`` passed every value in seconds until ``abs=0`` was added.
   * - 16
     - edge measurement
     - An extra edge shortened the fitted period and went unflagged. The check now uses the
       median interval.
   * - 17
     - loop bench
     - No operating point for the whole loop. It is now found with the divider left out.
   * - 18
     - loop bench
     - The phase integrator had no DC path and is held at zero by ``.ic``.
   * - 19
     - bias
     - The mirror gate settles in 1.1 us, not inside the 0.25 us bias wait. A stronger copy
       fixed it but broke the oscillator's operating point at one crossing, and was taken back.
   * - 20
     - idac
     - Carries are non-monotonic at three sigma of mismatch. Still open, with the trim.
   * - 21
     - loop bench
     - The gain ramps ran out of range from a 0.2% preset error. The preset is now refined on the
       loop's own preruns.
   * - 22
     - loop bench
     - The gain ramps left the TDC's range because the preset was read inside the start-up
       transient. Still open.
   * - 23
     - dco
     - Bias stuck in a low-current state.

   * - 24
     - dco
     - Band switches stopped the ring.

   * - 25
     - dco
     - Top band step too large.

   * - 26
     - dco
     - Proportional DAC jumped at zero.

   * - 27
     - dco
     - Integral DAC not monotonic at its binary-to-unary carry.

   * - 28
     - dco
     - Integral DAC cascode in triode.

   * - 29
     - dco
     - Oscillator sweep found no operating point.

   * - 30
     - tdc
     - TDC codes came in pairs.

   * - 31
     - tdc
     - Retiming latch collapsed and disturbed the amplifiers.

   * - 32
     - tdc
     - Retiming pulse too short.

   * - 33
     - tdc
     - Sense amplifier thresholds moved with REF's low time.

   * - 34
     - tdc
     - TDC step spread over corners.

   * - 35
     - tdc
     - TDC bench convergence and timing.


   * - 36
     - idac
     - Integral DAC cascode gate tail.

   * - 37
     - bias
     - Bias bypass too slow and offset by leakage.

   * - 38
     - loop bench
     - Oscillator sweep lost its operating point with the stronger cascode bias.

   * - 39
     - loop bench
     - Floating capacitor plates pumped after the start.

   * - 40
     - idac
     - Step deck stalled at ss_hot.

   * - 45
     - bias
     - Oscillator operating point lost with the bias copy left on.

   * - 41
     - loop bench
     - Integral DAC at code 0 until REF's first edge.

   * - 42
     - loop bench
     - Gain ramps aimed at a drift that was not there.

   * - 43
     - osc bench
     - Oscillator sweep lost its operating point at ff_cold's own condition.

   * - 46
     - bank
     - Off band capacitors' plates drifted at 125 °C. Each plate now has a keeper to ground.

   * - 47
     - loop bench
     - Preset below a unary carry that the prerun had not read.

   * - 48
     - loop bench
     - Analysis stopped on a time point that ngspice wrote twice.

   * - 49
     - loop bench
     - Transistor run started at the running current while the preset was read at the held one.

   * - 50
     - model bench
     - MSB-change run started with REF off the ring's frequency.

   * - 51
     - CI
     - Sign-off run stopped at the CI's 120-minute limit. The loop's corners now start at once,
       with every other bench at the least priority.

   * - 52
     - gain_trim
     - Trim took 2,070 to 2,220 cycles of a cold start. It now holds the lock word's fraction and
       changes its step as soon as a ramp is plainly too flat or steep.

   * - 53
     - sequencer
     - Relock after a loss at the word's top end chose the same band and parked. A frequency lock
       ending on an end code now moves the band one step.

   * - 54
     - model bench
     - A few integral DAC codes up to 5 LSB off after plain Newton's failed iterations. The
       operating points now go straight to gmin stepping.

   * - 55
     - idac
     - The cascode gate's small devices set 4 to 5 of the loop's 5.8 ps of jitter. They now run
       at eight times their current and fins.
   * - 56
     - model bench
     - Frozen bias points of the noise estimate found no operating point behind a restorer held
       at its trip point, or at the TDC's gate loads at ss_hot. The decks leave out the buffer and
       prescaler, and the TDC's take 1 Mohm shunts.
   * - 57
     - model bench
     - At a 2 ps kick step one frozen bias point at ff_cold found no operating point. Every frozen
       deck now starts from the transient's own node voltages, and the kicks are at 2 ps.
   * - 58
     - loop bench
     - The oscillator sweep read its first setting 4 ns after the start from the rest state,
       while the off band capacitors' plates still rose, and the slope came out 7% low at ss_hot.
       The first setting is now read 6 ns later.
   * - 62
     - model bench
     - The ring's flicker was summed by block before its sensitivity weighted it, and its
       devices' noise into vring was left out. Each device is now weighted by its own nodes'
       sensitivities, vring's read from kicks of its own.
   * - 63
     - logic
     - ``band``, ``p`` and ``locked`` were chosen between registers after the flops, where a
       glitch could switch a band capacitor. They are now registers of their own, loaded from
       the next values at the same edge, so the loop's latency is unchanged.
   * - 64
     - model bench
     - The model's TDC thresholds were the transfer sweep's 2.5 ps bracket midpoints, so the
       widths of codes -4 to +4 were the sweep's step. Those ten boundaries are now bisected to
       0.25 ps, each probe read once settled and programmed by the port lag nearest to it.
   * - 65
     - loop logic
     - Under the noise estimate's noise the trim can fail on a weak proportional DAC or on
       one-code integral steps, and the start locks only at a later attempt, 11.65 us at ff_cold
       with the bisected thresholds. Open.
   * - 66
     - loop logic
     - With unequal proportional steps the trim's gain leans on the bank with the larger step,
       and at ss_hot, N = 12, Kp came out 26% high. Open.
   * - 67
     - model bench
     - The TDC's mismatch draws were programmed by the nominal TDC's port lag and landed outside
       their brackets. Each draw now programmes by its own last run, with two more runs.
   * - 68
     - ring and loop logic
     - The ring runs 22 to 28% faster at fixed codes at 125 °C than at -40 °C, so a loop locked
       at one temperature end ran its integral word into lock detection's end zone before the
       other at most ratios, and relocked on another band. Open.
   * - 69
     - loop logic
     - Routed on ASAP7, the TDC word's half-cycle path through the whole filter misses setup by
       2.01 ns at the slow corner, and the prescaler-cycle counter's ripple increment by 0.42 ns.
       The loop and the trim now pick among next values computed for all 17 codes, and the
       counter counts 4 Gray bits that the REF domain extends, so setup is met with 0.028 ns.
   * - 70
     - loop bench
     - The model's add bank came from the proportional DAC's largest bit alone, 1.3 to 1.5
       times weaker a code than the small codes that the loop uses near lock, so the model
       settled four to five cycles after the transistor run. The binary DAC of failure note 78
       gives the same gain on that step, and the row is met.
   * - 71
     - loop logic
     - The integral DAC's slow noise moves the ring between the two ramps of a trim pair, which
       sets ff_cold's greatest bandwidth and its starts that lose their first trim. A third ramp
       after each pair meets the bandwidth. Open for the failed trims.
   * - 72
     - flow
     - ORFS inherited the sign-off make's ``-j`` and jobserver and asked for the floorplan's SDC
       before writing it. ``flow/run.sh`` now clears the inherited make flags. Open until the
       flow runs in a whole sign-off.
   * - 73
     - tdc
     - Under the logic's input load the retiming latch lost its word at ff_cold, because the
       write pulse and the amplifiers' precharge both began two gates after r6 fell. The
       precharge now waits for the pulse's end, and q comes from an inverter.
   * - 74
     - tdc
     - At the sweep's longer period the TDC step read 4.998 ps at ff_cold. An off gate on every
       tap node adds about 7%, and the sampling edge was centred again.
   * - 75
     - benches
     - Runs side by side in one folder read the kit cell's file while another rewrote it. The
       file is now replaced whole, in one step.
   * - 76
     - benches
     - A TDC draw's first bisection round in the model bench landed 1.08 ps from its programme
       at ss_hot, past the 1 ps check. The draws now allow 2 ps.
   * - 77
     - benches
     - A TDC mismatch draw's operating point at ff_cold ended in NaN from the latches'
       metastable start. Such a probe now runs again with the nominal's operating point held.
   * - 78
     - pdac
     - The large bits weighed 0.50 to 0.80 of binary and the carry to 32 went backwards, since the
       series capacitors were ratioed for more switch-node capacitance than there is. Every node
       now carries the same share of fixed capacitance, and the remove cells have one decoded
       switch each. Open for the small bits at ff_cold and a slow drift after negative codes at
       ss_hot.
