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
