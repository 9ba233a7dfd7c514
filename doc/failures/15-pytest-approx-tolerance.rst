pytest.approx passed every value in seconds
===========================================

**What failed.** The edge tests passed whatever the code returned for values in seconds. A
planted halving of the jitter went unseen.

**Cause.** ``pytest.approx`` with ``rel=`` still applies its default absolute tolerance of
1e-12. That is a whole picosecond, on the scale of the values being compared.

**Fix.** Every ``rel=`` comparison in ``tests/test_edges.py`` also passes ``abs=0``.
