A run read the kit cell's file half-written
===========================================

**What failed.** The tdc bench by hand at 21901bf (SPICE tree 42dd21c, 2026-12-24) stopped on its
first mismatch draw with ``unknown subckt ... bufx2_asap7_75t_r``.

**Cause.** Every deck wrote the logic's port buffer to ``BUFx2_ASAP7_75t_R.spice`` in the run
folder just before its run. The draws run three at a time in one folder, so one run rewrote the
file in place while another run's ngspice was reading it.

**Fix.** ``hakea/kitcell.write_cell`` leaves alone a file that already holds the same text.
Otherwise it writes to a file of its own and replaces the old one in one step (6e19a13), and a
test covers both cases. The tdc bench at ss_hot then ran all 32 draws (6e19a13).
