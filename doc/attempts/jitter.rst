Jitter
======

The row ``jitter`` holds the loop's integrated jitter from 10 kHz to 125 MHz at 5 ps (4 ps as a
stretch). The model bench takes it at every corner as an estimate, the larger of two figures at
the worst of N = 12, 18 and 24: the sources' output spectra through the linear loop at the gains
of the chip's own trim, with the TDC's quantization and the noiseless model's limit cycles added
in power, and the edge-by-edge model driven by seeded noise of the same spectra, through the
product jitter code. The method is in the datasheet's noise estimate section.

The first estimate missed the row at two corners, and one design change met it. Both were run by
hand on 2026-12-22 through ``signoff sim signoff/hakea.toml model --corner C``. The first used the
committed fitted sets in place of the bench's own measurements (``-D
model_fit=tests/cases/fit_C.json``) on SPICE tree 3a73f75, with the noise estimate's code of
commit a7ce151 except for a supply step after the kicks that the ISF run later dropped. The
change ran the whole bench, measurements included, at commit a7ce151 on SPICE tree 15b39d5.

.. list-table:: Jitter, ps rms, larger figure at the worst N (estimate)
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ff_cold
     - Largest source
   * - Integral DAC's cascode gate at 20 and 36 uA (2, 4, 9 and 3 fins)
     - 5.79
     - 4.89
     - 5.75
     - the cascode gate, 3.9 to 5.0 ps
   * - The same gate at eight times its current and fins
     - 3.25
     - 2.98
     - 3.66
     - the bias and integral DAC together, 1.8 to 3.3 ps

The ring's own devices give 1.2 to 1.5 ps in both, inside the plan's 3.0 ps. The cascode gate's
small devices put their flicker and white noise on pc, which the shared cascode's source follows
into every resistor cell (``doc/failures/55-cascode-gate-noise.rst``). Eight times the current
at the same densities cut that group's density eightfold, to 1.4 to 1.8 ps in the loop. What is
left of the bias and integral DAC at ff_cold is mostly the bias core's flicker behind its 5 kohm
and 100 pF filter (2.5 ps at N = 12), whose 0.3 MHz pole sits well inside the loop's 3.5 MHz.

The row is met at every corner with the second design, and inside the stretch row's 4 ps.

Device by device, with the supply's side
----------------------------------------

The estimate then weighted each device by its own nodes' sensitivities, with the ring's noise
into vring and vring's sensitivity from kicks of its own (failure note 62), and every frozen deck
started from the transient's node voltages (failure note 57). The model bench ran by hand at each
corner from the committed fitted sets on 2026-12-22, with the code of commit 8077aef on SPICE tree
15b39d5 (``signoff sim signoff/hakea.toml model --corner C -D model_fit=tests/cases/fit_C.json
-D kick_step=S``), once with 1 ps kicks and once with 2 ps. Every frozen point of N = 12, 18 and
24 found its operating point in all six runs, its bias lines (nbias, pbias and the cascode gate)
within 2.0 mV of the transient's.

.. list-table:: The runs at 1 and 2 ps (estimate)
   :header-rows: 1

   * - Figure
     - tt, 1 ps and 2 ps
     - ss_hot
     - ff_cold
   * - ISF rms at N = 12, 18 and 24 (1e12 rad/C), 1 ps
     - 6.74, 9.67, 12.16
     - 7.44, 10.19, 13.47
     - 5.50, 7.68, 10.33
   * - The same, 2 ps
     - 6.77, 9.72, 12.22
     - 7.46, 10.21, 13.56
     - 5.53, 7.73, 10.38
   * - vring's mean sensitivity (1e12 rad/C), 1 ps
     - 8.75, 12.78, 16.31
     - 8.83, 11.95, 15.87
     - 7.28, 10.18, 13.63
   * - The same, 2 ps
     - 8.77, 12.80, 16.35
     - 8.84, 11.98, 15.89
     - 7.30, 10.16, 13.73
   * - Largest gap of a frozen point's bias lines, 1 and 2 ps (mV)
     - 1.33 and 1.33
     - 1.13 and 1.12
     - 1.99 and 1.98
   * - Row ``jitter``, 1 and 2 ps (ps)
     - 2.990 and 2.991
     - 2.815 and 2.815
     - 3.520 and 3.520

The 2 ps kicks hold the ISF's rms within 0.7%, vring's mean within 0.8% and the jitter row within
0.02% of the 1 ps runs, and the tolerance taken is 1% on each, so the kicks run at 2 ps. The
ring's share fell from 1.2 to 1.5 ps to 0.56 to 0.94 ps, and the row reads 2.99, 2.81 and 3.52 ps,
met at every corner and inside the stretch row's 4 ps.

The kick transient of tt, N = 24 from the 2 ps run, run again by hand beside the same deck at
1 ps (ngspice alone, one thread each, 2026-12-22 (commit and SPICE tree not recorded; written down with d87707d)), took 105.0 and 108.6 s of CPU at 2 ps against
212.6 s at 1 ps. The same deck at 2 ps, saving only the four probes and with no stop to write
every node, took 94.4 s, so the start of the frozen decks costs about a tenth of the transient.
