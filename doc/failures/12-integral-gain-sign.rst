Integral product taken as unsigned
==================================

**What failed.** Ki times e was multiplied as unsigned, so a negative e would have counted the
integral word up. No run showed it, because the fault was plain in the RTL and was mended
before the first simulation.

**Cause.** The cast of Ki made the whole product unsigned, and e lost its sign.

**Fix.** In ``rtl/loop_filter.sv`` Ki gets a zero sign bit and is marked signed before the
multiply, so the product is signed and e keeps its sign.
