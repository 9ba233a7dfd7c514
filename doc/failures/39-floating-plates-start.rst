Floating capacitor plates pumped after the start
================================================

**What failed.** With the cascode tail gone, the loop bench's sweep and prerun still disagreed by
0.18% at tt (band 2, code 640), and the ring kept slowing for tens of nanoseconds after each
run's start. In a copy of the sweep deck held at one setting for 25 ns, the ring read 6.0098 GHz
over its first 2 ns and 5.9973 GHz at 23 ns, still falling.

**Cause.** A band capacitor or proportional DAC capacitor whose switch is off has a floating
plate. When the ring runs, that plate dips just below ground once a cycle and settles where the
off switch's conduction balances its leakage. The operating point was taken with the ring
balanced, so the capacitors on n2 and n3 started charged (plate x23 at 15 mV mean, 186 mV below
ground at its dip) and were pumped for tens of nanoseconds. The switch junctions' capacitance
moved with them.

**Fix.** The operating point now holds all three ring nodes at 0 V (``.ic`` in the sweep,
``Vhold`` sources in the loop's operating point), so every off capacitor starts with no charge,
as it runs. The same 25 ns deck then read 5.9970 GHz over its first 2 ns and 5.9961 GHz from
3 ns on, flat within 10 ppm. A band change in operation still leaves such a plate to settle. The
osc bench's band-step row covers that case.

**Later.** At 125 °C the plates settled far faster and to a different level, so this start did
not hold there; the plates now have keepers (note 46).
