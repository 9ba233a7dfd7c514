Extra edge missed by the spacing check
======================================

**What failed.** An extra edge at 0.4 of a period was not flagged as a missing or extra edge.

**Cause.** The spacing check divided each interval by the fitted period, and the extra edge
pulls the fitted period short, so no interval left the accepted range.

**Fix.** In ``hakea/edges.py`` the spacing check uses the median interval, unless a period is
given.
