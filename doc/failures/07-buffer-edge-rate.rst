Buffer edge too slow at ss_hot
==============================

**What failed.** With a 32-fin output stage the buffer's 20-80% edge into the 20 fF sampling
switch was 17.8 ps at ss_hot, against the 15 ps limit.

**Cause.** The output stage was too small for that load at the slow corner.

**Fix.** The output stage in ``spice/buffer.sp`` is now 48 PMOS and 40 NMOS fins.
