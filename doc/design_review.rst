Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases by hand and with small difference-equation models, and nothing
was simulated. The table below keeps each finding in our words, with the fix and the test or run
that covers it. Where that test belongs to a part that is not built yet, the part is named, and the
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - A cold start at tt and N = 24 leaves the ring 1 to 12% fast after band search. Sampling
       DIV's level for the early/late decision reads "late" about 83% of the time, whatever the
       sign, so the integral word runs to its end and the loop never locks.
     - A lead/lag latch set by the first-arriving edge gives the end code. Band search ends on
       the nearer band, a frequency-lock step follows, acquire uses gear, and loss of lock
       restarts at band search with ``cal_fail`` after three tries.
     - tdc_ends bench, case with DIV 1 ns early (``early_lead``). The model bench's cold starts
       (N = 12, 18 and 24, residues of -13.6 to +13.6% after band search, 16 start phases, at
       every corner, row ``cold_start``) and the logic bench's cold starts of the RTL at each
       corner's fit.
   * - R2
     - blocking
     - A binary bank with a 12% top step spans 2.8:1, but the ring's corner ratio at fixed codes
       is 2.3 to 5 at the crossings, so 3 GHz at ff_cold or 6 GHz at ss_hot is out of reach and
       the ring's top overruns the prescaler.
     - Bank sized by total ratio (at least 4.5:1, top step at most 25%), ring biased to follow
       gm/C, prescaler good to 1.15 times the ring's top.
     - osc bench at all 24 conditions of the band rows, with ``prescaler_errors`` at the ring's
       top frequency. divider bench (``prescaler_max_ghz``).
   * - R3
     - blocking
     - The bias devices' thermal noise, mirrored about 500 times with no filter, gives 13 to
       18 ps of jitter.
     - RC low-pass on the mirror gate (about 5 kohm and 100 pF), bypassed during the bias wait.
     - ``.noise`` of bias, integral DAC and ring, with the model's jitter, comes with the model.
   * - R4
     - major
     - The first bandwidth estimate assumed the DAC moves one cycle after the sample. The
       hardware registers on the next rising edge, so the correction lands a cycle later and the
       trimmed bandwidth reaches 5.02 MHz.
     - Latency stated exactly: sample n reaches the DACs at REF rise n+1. G re-centred at 0.072.
     - Logic bench case ``latency_tt_n24`` (the DAC codes move at the first REF rise that takes
       the new TDC word). The model bench's bandwidth rows use the RTL's latency.
   * - R5
     - major
     - With 8 fraction bits, Ki rounds by -19% to +56%, and Kp with 3 integer bits stops at 7.9
       where N = 12 at ss_hot needs 10.7.
     - Ki and the integral word get 16 fraction bits, rounded to nearest. Kp gets 4 integer and
       4 fraction bits.
     - The loop filter's Python against Icarus, vector for vector. Logic bench trim cases on
       plants with g_P = 0.0075 and g_I from 0.195 to 0.5, where Kp·g_P and 64·Ki·g_I land
       within 0.6% of 0.072.
   * - R6
     - major
     - An offset-binary proportional DAC toggles across its major carry in lock, and wire loads
       make its local gain 1.13 to 1.48 times the trimmed one.
     - Sign-magnitude proportional DAC. The trim steps by the loop's own code swing and fits
       every TDC code over at least 24 cycles.
     - pdac frequency against codes -8 to +8 in the oscillator work. The loop bench fits g_P
       over 24 cycles. The trim's own tests (DNL, noise, up and down steps 15% apart, within 5%)
       and the logic bench's unequal-step cases.
   * - R7
     - major
     - The ring swings 0 to vring but drives the full-swing prescaler and buffer directly, so
       the TSPC clock PMOS never turns off and the buffer's duty falls to about 37%.
     - A level restorer between a ring node and each of the prescaler and buffer, with a dummy
       on the third node.
     - osc bench loaded by the real restorers, prescaler and buffer (``prescaler_errors``,
       ``duty_error_pct``). divider bench.
   * - R8
     - major
     - With a 1/(mu R^2) bias the ring's current rises 34 to 54% from 25 to 125 C, the integral
       word hits its end, and loss of lock returns to the same band forever.
     - Ring drift at fixed codes within 8% over temperature. Loss of lock restarts at band
       search. The ring drifts -8.2% to +15.7% at tt (hand runs of the osc bench), so the 8% is
       not met yet.
     - osc bench at both temperature ends. Logic bench cases ``word_top_tt_n24`` and
       ``word_bottom_tt_n24``: the band drifts while tracking until the word reaches an end, lock
       is lost and the loop relocks after a new band search. The first of them found that band
       search could pick the same band again, and a frequency lock that ends on an end code now
       moves the band one step.
   * - R9
     - major
     - In the 40-cycle run one TDC code is a fifth to a third of the step's excursion, so the
       DAC-code agreement is decided by 2 ps of resting phase. At ff_cold 4 ps taps saturate at
       30 ps.
     - Agreement on the total frequency word through the fitted gains, normalised to its peak.
       Delta at least 5 ps at ff_cold.
     - tdc bench (``delta_ps`` at ff_cold). The loop bench runs the model with its own readings
       beside the transistor run and prints ``trajectory_error_pct`` with
       ``trajectory_sensitivity_pct``, the figure's largest move for half a TDC step of resting
       phase or 2 ps of thresholds. Both are open (``doc/attempts/model-agreement.rst``).
   * - R10
     - major
     - The 40-cycle transistor run was budgeted at 30 minutes but costs 30 to 80 minutes a
       corner.
     - About 1,000 devices, bridge events only at REF edges, a timed 2 ns slice at each corner
       before the full run, and a two-run fallback that still has the step and 24 cycles.
     - The timed slices in ``doc/bringup.rst``. Every corner projects 42 to 56 minutes, so the
       loop bench uses the two-run fallback.
   * - R11
     - minor
     - At saturation the sigma-delta outputs 1024, which a 10-bit word wraps to 0.
     - The integer part is clamped at 1022 while a fraction is present.
     - Logic bench cases ``word_clamp_top_tt_n24`` and ``word_clamp_bottom_tt_n24`` hold the
       integral word at 1023 and 0 with no wrap of the DAC word.
   * - R12
     - minor
     - More proportional load slows the ring while more integral current speeds it, so one path
       had the wrong sign.
     - Each DAC's sign is stated and the logic gives each its own.
     - Logic bench case ``signs_tt_n24``: e = +7 speeds the plant's ring through both p and the
       integral word. The loop bench's transistor run has the row ``loop_correction_sign``.
   * - R13
     - minor
     - The buffer's duty from a partial-swing node cannot hold 50 +- 3%.
     - As R7.
     - As R7.
   * - R14
     - minor
     - Twice the minimum gate length is not available in ASAP7.
     - Stacked fins where speed allows. The ring is not stacked yet, because at ss_hot there is
       no headroom for a stack.
     - The ring's noise bench with and without stacking comes with the model.
   * - R15
     - watch
     - A supply of 1 nH with 100 pF resonates at 503 MHz, twice f_ref.
     - 1 nH and 1 ohm to 200 pF (356 MHz, Q 2.2).
     - Loop bench supply, with the spur read at f_ref and 2 f_ref in the transistor run, which is
       not reached yet.

Second review
-------------

A second reading of the plan raised five more cases. Each was checked with the shortest run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - A 15 mV offset changes a current source's current by about 15% whatever its size, so an
       integral LSB step can be 1 +- 2.8 LSB and an MSB carry 1 +- 5.5 LSB. A trim that steps
       one code can read a gain several times wrong.
     - Held for the plan, and worse in the circuit: a carry's sigma was 12 to 20 LSB, because
       every current cell moves by a large share of its own current. The switched cells are now
       resistors from vdd to the cascode's source through PMOS switches in deep triode, scaled by
       weight, so a switch's offset moves its cell by about 0.1%.
     - idac bench, rows ``idac_carry_monotonic`` (least carry 0.27 to 0.49 LSB at three sigma),
       ``idac_unit_step_low`` and ``idac_unit_step_high`` (every step 0.77 to 1.29 LSB in the
       draw's own LSB), runs by hand on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1). The model bench repeats the trimmed loop at
       every N with the worst of the 32 draws.
   * - S2
     - major
     - The 20 uA bias core can move the 100 pF filter only about 50 mV in the 0.25 us bias wait.
     - Held. The bias takes 1.1 us at tt and 5.9 us at ss_hot (157 ns at ff_cold). A 40 times
       copy of the core branch with a leakage-tracking offset on its gate settled it in 65 to
       164 ns, but broke the oscillator's operating point at one crossing, so it was taken back
       and the row stays open.
     - bias bench, row ``bias_settle`` (mirror gate within 1 mV of its final value inside the
       0.25 us bias wait). The cold-start model's use of the simulated settling comes with the
       model.
   * - S3
     - major
     - DIV's falling edge entering the far end of the TDC line reads as a valid code (e = +7)
       and makes a false lock point during acquire.
     - tdc_decode takes q as in range only when the first tap reads 1 and the last 0, and
       otherwise takes +-8 from ``lead``.
     - Logic bench decode cases.
   * - S4
     - major
     - Ring noise alone makes a 24-cycle ramp fit wrong by 8 to 15% at one sigma.
     - The trim fits one up and one down ramp per DAC. Under the noise estimate's noise the
       seeded cold starts spread the linear loop's bandwidth by 3.6% (tt) to 6.0% (ff_cold) at
       one sigma. Two proportional pairs cut that to 4.4% at ff_cold but took the cold start to
       10.05 us at three sigma, and two pairs on each DAC to 12.0 us, so the trim keeps one pair
       (``doc/attempts/trim-under-noise.rst``, runs by hand at 8c655b9, SPICE tree 15b39d5). A
       third ramp after the pair, in the first direction, takes a drift linear in time out of
       the gains and is kept, with ff_cold at 3.239 to 4.892 MHz in the seeded rows through the
       Python reference at 8aff303. What misses at ff_cold is the trim's algorithm, not its ramp
       count (failure notes 65, 66 and 71).
     - Model bench rows ``bandwidth_low``, ``bandwidth_high``, ``peaking`` and ``cold_start``
       from 468 seeded cold starts a corner, on eight TDC mismatch draws (M8). In the sign-off
       run of aec53b5 (schematic blocks, model rows) tt and ss_hot meet all four, and ff_cold
       misses ``bandwidth_high`` with 5.10 MHz and ``cold_start`` with 12.73 us
       (``signoff/pending``; 5.002 MHz and 11.65 us in the run of 2d14c56, before the draws).
   * - S5
     - major
     - In acquire the proportional DAC clips at 63, so the x16 integral gear is badly underdamped
       and settling takes about 1,200 cycles.
     - In gear, the part of Kp*e that p cannot hold goes to the integral DAC's output word, not
       its accumulator.
     - The loop filter's gear vectors against Icarus. The model bench's cold starts from 16
       start phases and residues up to 13.6% (row ``cold_start``), whose acquire runs in gear.

Review of the first loop
------------------------

The landed first loop was read block by block, with three open-loop runs of the whole loop at tt
and the idac's inner nodes probed. A further reading of the revised plan looked for faults
between its parts. The findings and what became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - blocking
     - After the ring starts, DIV's period moves by about 42 ps with a time constant near 8 ns.
       The idac's cascode gate ``pc`` was a 1-fin diode holding 1 pF, and vring's move kicked it
       through the 512-fin cascode. The oscillator sweep read the ring 1.3% off and its code
       slope 15% low, so the preruns and the gain ramps missed.
     - ``pc`` is now a 3-fin diode at three times the current, with 0.1 pF. A second start-up
       tail came from the off band capacitors' floating lower plates, 0.2% at tt and 870 ppm
       over 150 ns at ss_hot in runs by hand (commit and SPICE tree not recorded; written down with ef55e29; schematic): each plate now has a keeper to ground, and the loop's runs start
       with the ring's nodes held at their running mean (failure notes 39 and 46).
     - osc bench rows ``ring_step_settle`` and ``ring_step_resolution`` (a 32-code step, a
       512-code step and a band change). loop bench rows ``sweep_frequency_gap`` and
       ``sweep_slope_gap``. The slope row is open at ss_hot, where the keepers' plates dip
       below ground and part of a code step settles more slowly than a reference cycle
       (``doc/attempts/sweep-slope-gap.rst``).
   * - L2
     - major
     - The idac's unary cells run at about 0.125 V across them, so the ring follows vring and
       the supply more than the plan assumed.
     - Measured before designing around it.
     - osc bench prints ``supply_pushing_pct_per_10mv`` at every condition, and beside it
       ``supply_jitter_ps_per_mv``, the loop's jitter for 1 mV rms of white noise on the
       on-chip supply through that pushing, for the integrator. The model takes supply noise
       through its pushing as an input (``supply_volts_rms``, ``supply_hz_per_volt``).
   * - L3
     - blocking
     - A carry's sigma of 12 to 20 LSB puts the sigma-delta's dither across steps far from one
       LSB, and a negative step is a dead zone.
     - Every step that the dither can cross is within 0.7 to 1.3 LSB at three sigma, carries
       included, because the cells are resistors scaled by weight (see S1). MSB changes then
       need no hysteresis: their error at three sigma is under 0.7 LSB.
     - idac bench rows ``idac_unit_step_low`` and ``idac_unit_step_high``. The model bench runs an
       MSB change at 6 GHz with the unary carry three sigma off either way and prints the largest
       ``|e|`` (``msb_change_peak_code``, 1 at tt and ss_hot by hand on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1), against 8 with
       the old cells), and its bandwidth and peaking rows repeat every N with the worst draw.
       The loop bench still reads its code slopes between two carries and, when the preset lies
       within four codes of a carry, reads the code across it too (failure note 47).
   * - L4
     - major
     - The bias settles in 1.1 us at tt and 5.9 us at ss_hot against a 0.25 us bias wait.
     - The bypass was mended (see the failure notes), and the crossing where an earlier attempt
       broke the ring's operating point has its own row.
     - bias bench rows ``bias_settle`` and ``bias_settle_crossing``.
   * - L5
     - major
     - With the step at cycle 2 of 28, the spur window held the step's own settling.
     - The 40-cycle run with the step on the first aligned cycle and the spur from the last 24.
     - loop bench prints ``settle_cycles`` beside ``spur_dbc``, and the model's noiseless run over
       the same window beside them (``model_spur_dbc``, the step's own share).
   * - L6
     - minor
     - ``hakea/spice.py`` kept a corner table and wrote corner headers of its own.
     - Removed. Every bench reads only what signoff hands it, and runs by hand go through
       ``signoff sim``.
     - The Makefile's bench targets.
   * - L7
     - blocking
     - Prerun, three ramps and the transistor run in a chain came to about 87 minutes a corner.
     - The lock rows read the whole transistor run. Its gains come from the sweep and the TDC's
       Delta measured in the same bench, with one prerun. The ramps and the behavioural settling
       run are ``make ramps`` and ``make settle``.
     - Each run's minutes and the whole CI's wall time in ``doc/bringup.rst``.
   * - L8
     - major
     - L1's and L2's results were shown once, and a later idac change would void them silently.
     - As L1, rows rather than a log entry.
     - As L1.

Review of the lock, the model and the logic
-------------------------------------------

The lock, the loop model and the logic were read again as a designer reads them, with a
clean-clone run of the sign-off. The rows that the model sets were read against the chip they
stand for, and three findings changed how the model bench takes them (M2, M4 and M7). Rows whose
fix comes with a later part say which part they wait for.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - major
     - ``band`` and ``p`` reached the bank and the proportional DAC through multiplexers chosen
       by the registered state, and ``locked`` through a gate. At a change of state, or while
       the search register moves, a multiplexer can glitch, and a glitch on a band bit switches
       up to 320 fF onto a ring node: a phase kick that no zero-delay simulation shows.
     - ``band``, ``p`` and ``locked`` are registers of their own, loaded at each edge from the
       next values of the registers they were chosen between (failure note 63). ``i_u``,
       ``i_b``, ``m``, ``s`` and ``bias_en`` already came from flip-flops. The outputs change
       at the same edges as before, so sample n still sets both DACs at REF rise n+1, and the
       Python reference is unchanged.
     - ``tests/test_logic_outputs.py``: every output bit of the synthesised, flattened
       ``dpll_logic`` is driven by a flip-flop's Q (it failed on the old RTL for ``band``,
       ``p`` and ``locked``), and the check fails on a multiplexer after flops
       (``tests/cases/mux_after_flop.sv``). The logic bench's ``latency_tt_n24`` case and its
       cycle-by-cycle scoring against the Python reference, 0 failures.
   * - M2
     - major
     - The bandwidth and peaking rows read a 3-LSB sinusoid through the noiseless, quantised
       TDC, which compresses the response, so they put peaking 0.2 to 0.5 dB low and bandwidth
       3 to 8% high against the linear loop. The linear figure beside it took Kp times the gain
       the trim had read, so it could never show a trim error.
     - The response is measured with the noise on. Each modulated run has a twin on the same
       noise record with REF unmodulated, and the sine is fitted to the difference of their DIV
       edges, which keeps the noise's dither of the TDC and drops its own wander. In one case at
       ff_cold (N = 18, twenty noise seeds on the same codes, the model alone on the ff_cold
       fitted set of 2026-12-22, a check made while the change was written whose commit was
       not recorded) single runs read peaking 0.5 dB
       above the noiseless loop's and 0.20 dB apart at one sigma, twin runs 0.06 dB above and
       0.07 dB apart.
       Beside it the linear loop runs at the plant's true gains: the ring's Hz per integral LSB
       at the lock register, the mean of the two proportional banks, and the TDC's mean width
       of codes -1 to +1, with the trim's Kp and Ki. Each row takes the worse of the two.
     - Model bench at every corner, which prints both (``*_3sigma_*``, ``*_worst_*`` and
       their ``linear_`` twins). ``tests/test_seeds.py``: the true gains against the plant's own
       drift, the design gains' 3.93 MHz. ``tests/test_model.py``: three seeds under noise
       within 6% of the linear loop.
   * - M3
     - major
     - The model agreement read 44.1% at ss_hot, because the prerun and the transistor run start
       from an operating point whose supply current is not the running one, and pbias then
       relaxes through the bias filter for the whole run.
     - Attempt 6 starts both runs from an operating point at the loop's running supply, with
       the model's ring from that prerun and its TDC from the bisected thresholds (M12), and
       with pbias set for the start's own charge on the filter. pbias moved 3.8 µV at most over
       the transistor run before that setting and 0.19 µV at ff_cold with it (row
       ``pbias_drift``), but the figure rose to 35.0% at ss_hot and 27.9% at tt, and to 20.001%
       at ff_cold with the setting, because the model's add bank is read at the
       proportional DAC's largest bit alone (failure note 70). Met at every corner since the
       DAC was made binary (failure note 78, ``doc/attempts/model-agreement.rst``).
     - Loop bench ``model_agreement`` with its sensitivity; the row is met, the sensitivity
       still is not.
   * - M4
     - major
     - The trim, bandwidth, peaking and cold-start rows came from a noiseless model, and the
       worst of 16 seeds is only about 1.8 sigma.
     - The cold start's plant carries the noise estimate's noise, drawn from fixed seeds with
       the model's own generators. Each of 468 seeds a corner is a cold start at one N (36 each
       of N = 12 to 24, today's nine residues and 16 start phases spread over them, the DAC
       draws alternating), then the response with the codes it locked on. Bandwidth is taken
       relative to the mean of its N and draw and peaking in dB against it, with one pooled
       sigma. Each row is the worse of three sigma and the worst seed, and the cold start the
       larger of three sigma of the lock time and the slowest start.
     - Model bench, ``seeds = 468`` at every corner. ``tests/test_plant.py``: zero noise gives
       today's plant exactly, ring, REF and threshold noise give their expected spread at two
       levels a factor 2 apart. ``tests/test_seeds.py``: the picker in both orders.
   * - M5
     - watch
     - The integral DAC's cells match because the specification's resistors are ideal.
     - None in the circuit. The datasheet's integration note is to say what the cells assume of
       their resistors.
     - The datasheet's closing form, not written yet (``datasheet`` in ``signoff/pending``).
   * - M6
     - minor
     - The power row counts the analog blocks on the loop's supply, and the co-simulated logic
       draws nothing there.
     - Power by block in the datasheet, with the logic's power from the flow's report.
     - Waits for the logic's flow (``flow`` in ``signoff/pending``).
   * - M7
     - major
     - The bandwidth and peaking rows took Kp and Ki from the model's own trim, not from the
       RTL's, so a change to ``gain_trim`` moved no row.
     - The rows take the Kp and Ki registers that each seeded cold start through the logic's
       own sequence locked with, under the same seed's noise. The model's own trim is still
       printed (``own_trim_*``) for comparison.
     - Model bench at every corner.
   * - M8
     - major
     - The model's TDC has no mismatch, while the loop works in lock on codes -1 to +1, whose
       widths sit 15 to 20% off the mean step at three sigma.
     - The model bench draws the TDC's mismatch itself at each corner: eight draws from seeds 1
       to 8, on the TDC bench's cells in its order, so seed k is that bench's draw k. Each draw
       bisects the boundaries of codes -1 to +1 to 0.25 ps (failure note 67), the codes outside
       move with their nearest measured boundary, and the seeded cold starts take the draws in
       turn, so every N meets all eight. The bench prints each draw's widths and its local step
       against the nominal one, and the rows take the worse of three sigma and the worst start,
       measured and linear, over all draws.
     - Model bench at every corner. By hand on 2026-12-23 (SPICE tree 15b39d5; tt and ff_cold
       at 8a5eb14, ss_hot at fd0716b) the draws' local steps ran 0.90 to 1.06, 0.93 to 1.08 and
       0.92 to 1.07 of the nominal step at tt, ss_hot and ff_cold, and ``bandwidth_high`` read
       4.66, 4.57 and 5.10 MHz (5.002 at ff_cold without the draws), ``peaking`` 1.55, 1.41 and
       1.94 dB and ``cold_start`` 6.90, 7.40 and 12.73 us. The draws took 274 to 311 CPU-s a
       corner.
   * - M9
     - blocking
     - CI time: 97.7 minutes and 716 CPU-minutes at a3a16e9.
     - Cuts with every figure kept, faults aimed at short benches, the kicks at 2 ps (N3), the
       niced benches sharing one ngspice slot a core, and the loop's runs counted against those
       slots so that the cores are never oversubscribed. The clean-clone run of aec53b5 took
       46.4 minutes and 346.8 CPU-minutes, inside the 70 minutes and 450 CPU-minutes aimed at
       (2d14c56: 78.5 and 586.7).
     - ``.ci/run`` prints its wall and CPU time; the table by bench in ``doc/bringup.rst`` (CI
       time) and every cut tried in ``doc/attempts/ci-time.rst``.
   * - M10
     - major
     - The wire report and the crossings run once, outside CI, and a later change would leave
       records of a design that is gone.
     - Each run outside CI records its commit and the SPICE tree's hash, and the release check
       compares that hash with the final tree.
     - Waits for the wire report and the crossings (``wire_report`` in ``signoff/pending``).
   * - M11
     - major
     - Locked cold and then heated, the loop can run out of integral range: band 3 at tt spans
       4.61 to 6.97 GHz at -40 °C and 5.46 to 8.25 GHz at 125 °C.
     - Not mended. The model run through a -40 to 125 °C ramp and back at every ratio, with the
       ring's drift at fixed codes from the osc bench's temperature ends (22 to 28% at every
       corner), loses lock at most ratios and relocks on another band (failure note 68). A band
       change in track that re-presets the integral word held lock at every ratio in the ramp
       model with the exact band step, but needs the step to about 1 code (4 codes with a short
       pull-in), and nothing the logic measures gives it that closely, so it was not built. A
       bias whose drift at fixed codes stays under about 8% over the range was not tried.
     - ``python3 -m hakea.ramp run``, by hand at 434cfc5 (tt, ff_cold) and abaed37 (ss_hot) on the
       fitted sets of SPICE tree 15b39d5, and the band change at e8230a1
       (``doc/attempts/temperature-ramp.rst``).
       Listed as ``temperature_ramp`` in ``signoff/pending``.
   * - M12
     - major
     - The model's TDC thresholds were the midpoints of the transfer sweep's 2.5 ps brackets, so
       the widths of the codes around zero read 4.9 to 10.0 ps at tt (mean 6.89): the sweep's
       step, not the circuit.
     - After the sweep, the boundaries of codes -4 to +4 (ones levels 4 to 13) are bisected to
       0.25 ps, every open level in one short run a round, each probe read once settled and
       aimed by the port lag nearest to it (failure note 64). The fitted sets in
       ``tests/cases`` were refitted from those runs.
     - Model bench at every corner, which prints ``tdc_threshold_resolution_ps`` (0.21, 0.18
       and 0.23 ps at tt, ss_hot and ff_cold in the sign-off run of 2d14c56) and the code widths; the gain and loop benches
       take the same thresholds. ``tests/test_thresholds.py``: a staircase of unequal widths
       recovered to 0.25 ps, rounds stopped by count, garbled and unbracketed readings fail.

Review of the noise estimate
----------------------------

The landed noise estimate was read against its own equations and its runs. Four faults and one
watch item came of it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - major
     - The ring's flicker was summed over a block's devices before its sensitivity weighted it. A
       stage's NMOS and PMOS act on opposite edges, where h has opposite signs, so the block's
       mean cancelled what the two add as powers.
     - Each device's flicker is weighted by its own nodes' sensitivities and the devices add as
       powers (failure note 62). White noise keeps its figure: at tt, N = 12 it read 986 rad^2 Hz
       both ways, where flicker went from 8.8e7 to 1.37e8 rad^2 Hz^2 before vring's side.
     - ``tests/test_phasenoise.py``: two flicker sources on opposite edges add as powers, and
       white noise equals the block's figure. ``tests/test_fit.py``: the bench's three
       weightings on a known case. The model bench prints the three for every lock point.
   * - N2
     - major
     - A PMOS's noise leaves vring as it enters its node, and vring's sensitivity (close to
       2 pi K_I) is as large as n1's swing. The estimate read only n1 to n3.
     - The ring's decks hold vring too and read each device's noise into it, with the sign and
       size of its correlation from a run of the outputs' sum. Twelve kicks into vring in the
       same transient give its sensitivity, which the bench prints beside n1's and 2 pi K_I
       (8.77e12 against 8.98e12 rad/C at tt, N = 12, and within 6% at every corner and N).
       The ring's share of the jitter fell from 1.2 to 1.5 ps to 0.56 to 0.94 ps.
     - ``tests/test_phasenoise.py``: a source between two nodes takes the difference of their
       sensitivities, and a partly correlated pair its cross term once.
       ``tests/test_devnoise.py``: correlations from a sum. ``tests/test_isf.py``: vring's
       sensitivity recovered from a synthetic ring.
   * - N3
     - major
     - A frozen bias point at ff_cold, N = 12 found no operating point at a 2 ps kick step
       (failure note 57), so the kicks stayed at 1 ps.
     - Every frozen deck starts from the transient's own voltage at every node it does not
       hold, and checks its bias lines against the transient. The kicks are at 2 ps, where the
       ISF's rms reads within 0.7%, vring's within 0.8% and the jitter row within 0.02% of the 1 ps runs.
     - Runs by hand (commit and SPICE tree not recorded; written down with d87707d) at the three corners at 1 and 2 ps, every frozen point converged
       (``doc/attempts/jitter.rst``). ``tests/test_devnoise.py``: a latch's operating point
       found from a transient's nodes, and a frozen deck that sets every node but the held
       ones.
   * - N4
     - major
     - ``sweep_slope_gap`` read 7.11% at ss_hot after the cascode gate's change, against 1.58%
       before it.
     - Not the integral DAC. A code step settles to 0.13% of itself one reference cycle later at
       ss_hot, and its nodes (vsum, pc, nd), pbias, vring and the on-chip supply reach their
       running levels within 2 ns. The sweep's first setting, read 4 ns after the start from the
       rest state, caught the off band capacitors' lower plates rising from 0 V with a time
       constant near 1.5 ns, 374 ppm of the ring and 7% of the 16-code step. The old cascode
       gate's own start-up tail had offset it by chance. The sweep now reads its first setting
       6 ns later, no circuit changed, and the gap read 0.46% at ss_hot (failure note 58,
       ``doc/attempts/sweep-slope-gap.rst``).
     - loop bench row ``sweep_slope_gap`` at every corner.
   * - N5
     - watch
     - The bias and integral DAC take 1.9 to 3.3 ps of the jitter where the plan gave them 0.5,
       and the supply must stay under about 0.3 mV rms up to 125 MHz.
     - The rows are met. The datasheet's supply section states the requirement, and a
       filtered cascode gate or a regulated ring supply is beyond the specification.
     - The datasheet (Noise estimate, Supply noise).

Review of the blocks under their loads
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - blocking
     - With the logic's input on q, the TDC's latches kept 16 ones at ff_cold.
     - Precharge waits for the write pulse's end; q from an inverter.
     - tdc_word bench rows, every corner (failure note 73).
   * - L2
     - blocking
     - The trim read the proportional DAC at ±32, past a light bit 5; Kp came out 1.2 to 1.4
       times target, bandwidth 6.4 MHz.
     - Binary DAC; the model reads bits.
     - Three proportional gain rows (failure note 78).
