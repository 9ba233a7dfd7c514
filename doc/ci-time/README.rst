Sign-off figures before and after the CI-time work
==================================================

``values-before-a3a16e9.csv`` is the ``values.csv`` that ``signoff run`` wrote under
build/signoff/hakea/spec/ in a fresh clone of a3a16e9 on 2026-12-21 (``.ci/run``, empty HOME, this
machine's 8 cores). That run shared the machine with other runs, so its configuration had every
time-out six times longer (``patience = 6``); nothing else in the clone was changed.

``values-after-ae107f1.csv`` is the same file from the sign-off run of ae107f1 (``.ci/run`` in a
fresh clone, empty HOME, this machine's 8 cores with nothing else running, 2026-12-21), with its
configuration as committed.

``doc/ci_time_figures.py`` writes ``doc/ci-time-figures.rst`` from the two files: every figure
side by side with the tolerance it is held to. The CPU time by bench is in the bring-up log (CI
time).
