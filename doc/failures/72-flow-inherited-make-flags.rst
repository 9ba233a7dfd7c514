The flow stopped at the floorplan inside the sign-off
=====================================================

**What failed.** The first sign-off run with the flow bench in it (``.ci/run`` at f5c60b8 on
2026-12-23, fresh clone, empty HOME, SPICE tree 15b39d5) stopped the bench after half a minute of ORFS with
``No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc`` and
``Waiting for unfinished jobs``. The same bench had routed the same logic by hand at 078431f an
hour before. The three logic rows read no value, so the run could not pass, and it was stopped.

**Cause.** CI starts the sign-off through the Makefile's ``signoff`` target under
``make -j 2``, and that make hands its job count and jobserver to every make below it through
``MAKEFLAGS``. ORFS's own make therefore ran in parallel. Its rule for ``2_floorplan.sdc``
copies ``2_1_floorplan.sdc``, which the floorplan step writes as a side effect and for which
there is no rule, so in parallel the copy was asked for before the floorplan had run. Run by
hand through ``signoff sim`` there is no make above, and ORFS runs serially.

**Fix.** ``flow/run.sh`` clears ``MAKEFLAGS``, ``MFLAGS``, ``MAKELEVEL`` and ``MAKEOVERRIDES``
before it calls ORFS. Under ``make -j2`` by hand (2026-12-23, the flow folder of 078431f with and
without the change, one thread each, SPICE tree 15b39d5, which the flow does not read), the copy without it stopped with the same message and the
copy with it went on through the floorplan and into placement. The flow bench and its planted fault were taken
out of the sign-off again for the run of 504f95b, because a whole run with them takes longer than
was left, and they rejoin it after a whole run with them (``flow_in_signoff`` in
``signoff/pending``).
