Step deck stalled at ss_hot
===========================

**What failed.** The osc bench's step deck at ss_hot (125 C, 0.665 V, R x1.2) ran past the
bench's 20 minutes. It took about 19 Newton iterations a time point, against 3.4 elsewhere.

**Cause.** A 4-fin cascode reference diode at 48 uA, with the supply through the loop's network.
The same deck with the old 1-fin diode, with a 3-fin or a 2-fin diode at the same density, with
an ideal supply, or without the prescaler took 3.2 to 4.2 iterations a point. The cause inside the
device model was not found.

**Fix.** ``spice/idac.sp`` uses a 3-fin diode at 36 uA, which settles ``pc`` in well under a
reference cycle as well.
