Frozen bias points without an operating point
=============================================

**What failed.** The ring's node noise at tt, N = 18, stopped with "Transient op failed" at
several of its 16 frozen bias points (model bench by hand, 2026-12-22, on the working tree of b5b30f1 with the noise estimate's code
before its commit a7ce151, SPICE tree 3a73f75), with
a singular matrix at the output buffer's last stage. At ss_hot the REF buffer's frozen point with
the TDC as its load failed the same way, at the internal nodes of the TDC's gate-load devices.

**Cause.** A frozen deck holds the ring's nodes by sources at the voltages of one instant. With
a restorer's input held near its trip point, the buffer and the prescaler behind it sit at
high-gain points that a DC solution cannot settle. The TDC's gate loads have drain, source and
bulk on vss, and at 125 C their internal nodes had nothing to fix them at 1 Gohm of shunt.

**Fix.** The ring's frozen decks leave out the prescaler and the buffer, whose noise does not
reach the ring's nodes through the restorers. The TDC's frozen decks use 1 Mohm shunts, whose
own noise is five decades below a stage's; the restorer's keep 1 Gohm, which leaves its 2 Mohm
self-bias alone.
