DAC codes chosen between registers after the flops
==================================================

**What failed.** ``dpll_logic`` gave the band bank its ``band`` and the proportional DAC its
``p`` through multiplexers chosen by the registered state: ``band`` between band search's trial
band and the sequencer's held band, ``p`` between the trim's held step and the loop filter's
register. ``locked`` was lock detection's flag gated by the state. Found in the design review of
the lock, the model and the logic (M1), not in a run: every simulation here is zero-delay, so
none could show it. Synthesised with ``synth -top dpll_logic``, the 4 band bits and 7 p bits
came from ``$_MUX_`` cells and ``locked`` from an ``$_AND_``.

**Cause.** When the state and the registers it chooses between change at the same edge, as they
do when band search starts or ends, the trim starts or ends, or the search register moves, the
multiplexer's output can glitch before it settles. A glitch on a band bit switches up to 320 fF
onto a ring node for its width, a phase kick that the loop must then correct.

**Fix.** ``band``, ``p`` and ``locked`` are registers of their own in ``dpll_logic``. Each takes
at the edge the same choice made on the next values of the registers it used to choose between,
which band search, the sequencer, the trim, the loop filter and lock detection now give as
``next_*`` outputs, their resets included. The outputs change at the same edges as before, so
sample n still sets both DACs at REF rise n+1 and the Python reference needed no change: the
logic bench (cocotb, 55 cases at tt, which scores every output against the reference each
cycle, run by hand on 2026-12-22 at 48befed and on the change committed as 8039706, SPICE tree
15b39d5) printed the same line for every case before and after, with 0 failures and 0 unknowns
after reset. ``tests/test_logic_outputs.py`` walks every output bit of the synthesised, flattened
netlist to its driver and requires a flip-flop's Q. It failed on the old RTL for ``band``, ``p``
and ``locked`` and fails on the multiplexer-after-flops case in
``tests/cases/mux_after_flop.sv``.
