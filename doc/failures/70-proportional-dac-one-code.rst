The model's proportional DAC read at one code
=============================================

**What failed.** With the prerun and the transistor run started from the same running state,
pbias moved by 2.0 µV at ss_hot and 3.8 µV at tt over the transistor run, and the model
agreement still missed: 35.03% at ss_hot and 27.87% at tt (loop bench by hand at fd89f29 and
fdce2fc, 2026-12-23, SPICE tree 15b39d5, schematic). Both loops read the same first code, and
then the transistor run reached e = 0 five cycles before the model at ss_hot and four at tt.

**Cause.** The model's add bank is the oscillator sweep's step from p = 0 to p = +32, which
switches the proportional DAC's largest bit alone: 134.7 kHz a code at ss_hot and 121.4 kHz at
tt. The loop uses much smaller codes in the step. We read the transistor ring from DIV's period
in the cycles that held one p, against the settled cycles at p = 0 and the same integral code.
At ss_hot it moved 180 kHz a code at p = 23, 208 at p = 15 and 197 at p = 8. At tt it moved 146
kHz a code at p = 25, 149 at p = 19, 165 at p = 13 and 183 at p = 6. Near lock the loop's
proportional path is therefore 1.3 to 1.5 times as strong as the model's, and the transistor
loop settles sooner.

We ran the bench's analysis again on each run's own files with only the model's add bank
changed, and without running any simulation again. At ss_hot the figure was 13.0% at 160 kHz a
code, 4.5% at 177, 0.01% at 190 and 8.5% at 200. At tt it was 9.5% at 150, 3.5% at 160 and 6.5%
at 170. At ff_cold, in the later run with pbias set for the start (f03a3c1), the figure fell from
20.001% to 1.9% with 110 kHz a code against the sweep's 90.8. With the add bank near the
transistor run's own steps the model reads the run's codes almost cycle for cycle. These gains
come from the transistor run and are not a fix.

The same sweep sets Kp from the mean of the ±32-code steps, so near lock the loop's proportional
gain is likely above its target by a similar factor. The trim's ramps also read the DAC at 32 and
63 codes (failure note 66). We have not looked into this further.

**Fix.** The proportional DAC was made binary (failure note 78), so its step to ±32 now gives the
gain a code of the small codes. In the sign-off run of d080ee9 (2026-12-24, SPICE tree 0373f54)
the loop bench's sweep (schematic) read 154.5 kHz a code at tt, 198.4 at ss_hot and 109.8 at ff_cold, and the
figure was 9.70% at tt, 0.056% at ss_hot and 16.62% at ff_cold, inside the 20% row. The loop
bench's model still takes one gain for each bank from that step. The model bench reads the DAC
bit by bit in two bands, so the trim and the locked loop in the model see the gain through ±8.
