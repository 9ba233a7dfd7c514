Relock after a loss at the word's end chose the same band
=========================================================

**What failed.** The logic bench's case ``word_top_tt_n24`` (RTL under cocotb around the tt
fitted set, run by hand on 2026-12-21 (commit and SPICE tree not recorded; written down with a3a16e9)) drifts the ring slow while it tracks until lock is lost at
integral word 1003. The loop then never locked again and parked with ``cal_fail`` after three
attempts.

**Cause.** At the top of the range the bands are about 15% apart, while the integral DAC spans
about -22% to +18% of mid code. After the drift the band's mid code sat about as far below the
target as the next faster band's sat above it, so band search's nearer-band rule chose the same
band again, frequency lock ended on unary code 31, and the loop tracked at a word inside lock
detection's top end zone, where it cannot declare lock.

**Fix.** A frequency lock that ends on unary code 31 or 0 moves the band one step towards the
target and runs again within the same attempt. If that band ends on its opposite end code, the
loop closes on the first band's end code. The case then relocked on band 1 at word 175, and all
55 cases of the logic bench passed.
