The proportional DAC was not binary
===================================

**What failed.** Read bit by bit in the band that band search picks for 6 GHz (the gain bench
with ``-D gain_mode=--codes``, by hand at 759b698, SPICE tree 42dd21c, 2026-12-24), the DAC's
largest bit weighed 0.75 of binary in the add bank and 0.66 in the remove bank at tt, and 0.67
and 0.50 at ss_hot. The steps from 31 to 32 codes went backwards by 4.6 and 3.2 LSB at tt and by
6.0 and 3.5 LSB at ss_hot. The trim measures the proportional gain on steps to ±32 and ±63
codes, which gave 0.50 to 0.85 of the gain a code of codes ±1 to ±8 over the three corners,
while the locked loop works within about ±6 codes, so the loop's proportional gain came out
above the trim's target.

The model bench read each band's DAC as two straight banks on the step to ±32, so its plant had
the gain that the trim measures and its bandwidth rows landed on target. Read bit by bit in
every band, with the ring run code by code (model bench by hand at d1c0975, SPICE tree 42dd21c,
2026-12-24), the trimmed Kp times the gain through ±8 came out 1.31 times the trim's target at
tt and 1.20 at ff_cold, and bandwidth after trim reached 6.40 and 5.74 MHz there; the gain bench
at tt read 5.38 MHz and 1.37. The rows ``proportional_gain_high``, ``proportional_gain_low`` and
``gain_proportional_ratio`` now hold that product within 0.8 to 1.2 of the target.

**Cause.** There were three causes, and the first was the largest.

- A bit's load step is C²/(C + Coff), where Coff is the capacitance of its switch node when the
  switch is off. The series capacitors were ratioed for about 0.25 fF there, but the node holds
  only the 0.15 fF of wire and the 1-fin switch's overlap. Fitted to the tt readings of single
  bits, that expression gives Coff = 0.157 fF on n1 and 0.18 fF on n2, and it matches every bit
  within 0.3%. Against so small a Coff the large capacitors gave nearly their whole value, while
  the small ones gave much less, so the large bits came out light.
- Each 1-fin switch's on-resistance, about 10 kΩ at tt and 15 kΩ at ss_hot, took (ωRC)² of its
  capacitor's load. That is about 6% of bit 5 at tt and 14% at ss_hot. The 4-fin rail driver,
  shared by every add switch, took another 5% at tt and 11% at ss_hot from the codes that
  set several bits at once, such as 63.
- Each remove cell had one switch on p6 and one on its bit in parallel. At p = 0 both
  conduct, but at every negative code each cell whose bit is 0 keeps only one, and its
  resistance doubles. The step to -1 was 2.2 LSB at tt and 3.1 LSB at ss_hot.

**Fix.** Each switch node is brought by a shunt capacitor to a total in proportion to its fixed
part (wire and switch), so the wire is the same share of every bit and a change of cap_scale
moves every bit alike. The series capacitors were sized again for these nodes. The switches grow
with their capacitors (1, 1, 2, 2, 4 and 8 fins), so the on-resistance costs every bit about the
same, and the rail's pull-down has 32 fins. Each remove cell has a single NMOS switch to ground,
driven by a NAND of p6 and its bit, so a cell that stays connected sees the same resistance at
either sign. The device count went from 22 to 40.

By hand at dd20c2b (SPICE tree 0373f54, 2026-12-24) every bit of both banks read within 2.4% of
binary at tt and 4.8% at ss_hot, the steps to ±32 and ±63 within 4.4% of the small-signal gain
at all three corners, and every carry forward by 0.66 to 1.80 LSB. The small-signal gains at tt
were 155.3 and 149.9 kHz a code. The note stays open for two things. At ff_cold the ring wanders
by about a tenth of an LSB, which hides the weights of bits 0 and 1 (read 0.73 to 1.13). At
ss_hot each negative code leaves the ring 2 to 7 ppm slow for about 15 ns, most likely because
the add bank's switch nodes take their level from leakage while the rail is at vdd. Two further forms, with
keepers on the switch nodes, are in the attempts record for the DAC's linearity.

In the sign-off run of d080ee9 (2026-12-24, fresh clone, SPICE tree 0373f54) the trimmed Kp
times the gain through ±8 read 0.96 to 1.02 of the target in the model's seeded starts and 1.007
to 1.014 on the gain bench (both the model on the schematic's readings), bandwidth after trim 3.21 to 4.72 MHz and peaking 1.72 dB at worst.
The model bench's own reading of bands 2 and 10 there put bits 2 to 5 at 0.92 to 1.16 of binary
and bits 0 and 1 at 0.86 to 1.30. The highest are in band 10 at ss_hot, whose bit 0 moves the
ring by about 27 kHz.
