Lock was lost through a temperature ramp
========================================

**What failed.** The model run through a temperature ramp (``python3 -m hakea.ramp run``, by hand
at 434cfc5 for tt and ff_cold and at abaed37 for ss_hot, on 2026-12-23, SPICE tree 15b39d5, with
the osc bench's readings at -40 and 125 °C) locks at one temperature end through the logic's own
sequence and ramps to the other end and back at 10 °C per ms. Locked at -40 °C and heated, the
loop lost lock at 7 of the 13 ratios at tt, 10 at ff_cold and 6 at ss_hot. Locked at 125 °C and
cooled, it lost lock at every ratio at all three corners. Each time the logic relocked on
another band after 4.3 to 6.3 µs, so the converter's clock was interrupted for that long.

**Cause.** The ring runs 22 to 28% faster at fixed codes at 125 °C than at -40 °C, while the
integral word spans about -22% to +18% of mid code and band search leaves it anywhere within
about half a band step of mid code. A loop locked at 125 °C has as little as 7.9% of slow-down
before its word reaches lock detection's top end zone, and one locked at -40 °C as little as
18.0% of speed-up before the bottom one (both at ss_hot).

**Fix.** None yet. We tried the band change in track in the ramp model (by hand at e8230a1 on
2026-12-23, on the fitted sets and drift readings of SPICE tree 15b39d5). With the integral word
taken exactly to the new band's word for the same frequency, lock held at every ratio in both
directions at tt and ff_cold, with the TDC at 1 or less. With the step 2 codes off, 9 of 52 runs
at ff_cold lost lock, and with a pull-in of 256 cycles at acquire's gear after the change the
step may be about 4 codes off. No measurement in the logic gives the step that closely at the
word and temperature of the change. One count of band search is 4.5 to 18 codes, the step at the
end zone is 50 to 156 codes smaller than at mid code, and at the same word it moves by up to 23
codes between -40 and 125 °C. The other mend, a bias whose drift at fixed codes stays under about
8% over the range, is not attempted. The figures are in the attempts record Lock through a
temperature ramp. Open.
