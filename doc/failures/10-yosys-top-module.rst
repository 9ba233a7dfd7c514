Yosys could not find loop_core
==============================

**What failed.** Synthesis stopped because Yosys could not find loop_core as the top module.

**Cause.** With ``read_slang rtl/*.sv`` the co-simulation wrapper loop_cosim was read too, and
it became the only top module, which hid loop_core.

**Fix.** The wrapper in ``rtl/loop_cosim.sv`` is guarded by ```ifndef SYNTHESIS``, which
read_slang defines.
