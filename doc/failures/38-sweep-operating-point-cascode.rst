Oscillator sweep lost its operating point with the stronger cascode bias
========================================================================

**What failed.** After the idac's cascode gate became a 4-fin diode with 0.1 pF, the loop bench's
setting search stopped at tt on band 2, code 642: the operating point failed with a singular
matrix in the ring and "trouble with node xdco.nbias", through gmin and source stepping. The same
deck with the earlier idac found its operating point.

**Cause.** Nothing held the cascode gate ``pc`` near its running level while Newton searched, and
the bias core, the cascode and the ring's current form one loop with more than one trial state.

**Fix.** The sweep's and the loop's nodesets now start ``pc`` at 0.23 V, its running level, beside
the bias and vring nodes they already set. The failing deck then found its operating point.
