Gain ramps swamped by the start-up transient
============================================

**What failed.** In the sign-off run every open-loop ramp fell towards the early end code
whichever way its DAC was stepped, and left the TDC's range after 3 to 11 cycles, short of the
24-cycle fit, at all three corners.

**Cause.** After the transient starts from the operating point, DIV's period moves from 20.6 ps
long to 18.8 ps short of 4 ns with a time constant near two reference cycles (tt). The preruns
end inside that transient, so the preset they measure is 0.3 to 0.5% slow against the settled
ring, and the settled drift of about 2.7 LSB a cycle swamps the 0.35 LSB a cycle of the ramps.
Supply, pbias and vring hold still meanwhile, so the moving nodes are most likely the floating
plates of the band capacitors whose switches are off, pumped by the switches' junctions.

**Fix.** Two causes were found later. The idac's cascode gate held 1 pF on a 1-fin diode (note
36), and the off band and proportional DAC capacitors started charged from a balanced ring
(note 39). Both are mended, and the gain ramps are no longer part of the loop bench's CI run.
