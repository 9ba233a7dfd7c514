Model's MSB-change run started off frequency
============================================

**What failed.** The model bench at tt on 2026-12-21, with the integral DAC of resistor cells,
read the TDC at its end code during an MSB change whose carry was only 0.6 LSB off.

**Cause.** The run put its preset a code and a half below the unary carry nearest the 6 GHz lock
word, up to 16 codes from the lock word, but kept REF at 250 MHz. The loop therefore started with
up to 0.8% of frequency error and slipped cycles before the crossing began.

**Fix.** REF now starts at the ring's frequency at the preset divided by N, and rises slowly from
there. The same fit then gives ``|e|`` of at most 1 through the MSB change. Unit tests cover a clean
carry next to the lock word and 10.5 codes from it, and a 45 LSB carry in both directions.
