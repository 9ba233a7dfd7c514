Off band capacitors' plates drifting at 125 °C
==============================================

**What failed.** In the sign-off run of 2026-12-20 (commit and SPICE tree not recorded; written down with a076050; schematic) the transistor loop did not settle
at ss_hot: the TDC code held -2 for 22 cycles and then -3, so the ring ran fast of the preset by
a growing amount, and the oscillator sweep read 5.1% less of a 16-code step than the prerun. A
copy of the loop bench's sweep deck at ss_hot (band 0, code 257, every band capacitor off), held
at one setting for 150 ns and run by hand on 2026-12-20 (commit and SPICE tree not recorded; written down with ef55e29) with signoff's ss_hot header (schematic),
read the ring at 5.9971 GHz over 10 to 20 ns and 6.0023 GHz over 140 to 150 ns, 870 ppm faster
and still rising, while the lower plate of the 320 fF capacitor fell from 160 mV to 121 mV mean
(its dip from -14 mV to -49 mV).

**Cause.** With its switch off, each band capacitor's lower plate floated. It settled through
the switch's junction and channel leakage to where it dipped just below ground once a cycle,
with a time constant near 25 ns at 125 °C (far longer at tt, where note 39's start held within
10 ppm). The switches' junction capacitance moved with it. Every run started from an operating
point with the plates uncharged, and the prerun read the ring 8 to 21 ns after the start, so the
preset was about two codes off. Each code step moved that level too, which is the sweep's
slope gap.

**Fix.** ``spice/bank.sp`` gives each lower plate a one-fin NMOS keeper to ground, always on
(about 7.5 kohm at ss_hot). The loop's operating point holds the ring's nodes at their running
mean (read from the rest sweep) instead of 0 V, so the capacitors start with their running
charge. The same 150 ns deck then held the plate's mean within 1 mV from 10 ns on, and the ring
moved 96 ppm from 10 to 150 ns, with pbias drifting 30 uV in the same time; that drift remains.

**Tried first.** A one-fin PMOS to vdd, on while the switch is off, held the plates near vdd
and removed the drift too, but each band change then swung a plate by the whole supply: the osc
bench read the buffer's duty 4.4% off (limit 3%) and the band overlap down to 26.4% at ss_hot,
-40 °C and 125 °C, against 2.4% and 34.6% with the keeper (``signoff sim signoff/hakea.toml osc
--corner ss_hot`` by hand on 2026-12-20 (commit and SPICE tree not recorded; written down with a076050), schematic).
