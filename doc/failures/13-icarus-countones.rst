False unknowns from $countones
==============================

**What failed.** The logic testbench reported unknown outputs where there were none.

**Cause.** In Icarus Verilog 13, ``$countones`` on a concatenation of comparisons returned 7
when every comparison was 0.

**Fix.** ``tests/logic/tb_loop_core.sv`` now counts unknowns one output at a time with
``$isunknown``.
