Sign-off figures before and after the CI-time work
==================================================

``values-before-a3a16e9.csv`` is the ``values.csv`` that ``signoff run`` wrote under
build/signoff/hakea/spec/ in a fresh clone of a3a16e9 on 2026-12-21 (``.ci/run``, empty HOME, this
machine's 8 cores). That run shared the machine with other runs, so its configuration had every
time-out six times longer (``patience = 6``); nothing else in the clone was changed.

The file of the run after, and ``doc/ci-time-figures.rst`` that ``doc/ci_time_figures.py``
generates from the two, are named in the bring-up log (CI time).
