DCO bench close to its time-out in the whole sign-off run
=========================================================

The CI run of a landing failed after 2610 s with ``make test`` ending in an
error from ``signoff run``. The part of its output that was kept shows only
the pending list, not which check failed. In the clean-clone run of the same
code on this machine (2393 s, SIGNOFF OPEN), the ``dco`` bench at
ss_125C_1v71 had taken 28 minutes 45 s against the 30 minutes that a run of
a bench may take, every other run was under three quarters of its limit, and
the landing's run took 9% longer in all. The DCO bench at the slow corner is
therefore the likely failure; nothing else in that run came near a limit.

Cause: the bench swept 103 codes in one transient on one thread, at the time
step of the fastest code (100 steps a cycle at 822 MHz): 711 ns of ring at
12 ps, 58,000 steps at about 30 ms a step with the other benches sharing the
machine.

Fix:

- ``dco.sweep`` splits the codes by expected frequency into four transients
  that run side by side, one thread each, with the longest as short as the
  split allows.
- Every run keeps the step of the fastest code of the whole sweep. A first
  try gave each run the step of its own fastest code: the two codes either
  side of a split then came from different steps, and the largest coarse step
  at ss read 4.66 MHz (codes 84 to 85, across a split) against 4.49 MHz in one
  run. With one step for all runs the figures equal those of the single run
  to the printed digits (ss: coarse step 4.492 MHz, fine span 2.006; tt:
  6.260 MHz, 2.146 against 2.144).
- The DCO decks use the KLU solver, which ran a 40 ns piece of the sweep in
  62 s against 82 s with the edges equal to 0.1 ps.

``signoff sim signoff/aaric.toml dco --corner ss_125C_1v71,tt_027C_1v80 -j 2``
then took 371 s at ss and 293 s at tt (1363 s and 1075 s of ngspice time
summed over the four runs of each).

The ``buffer`` bench, with eleven runs (the nominal and ten mismatch
samples), also measured a second code after a first one that already lay
within its 3 MHz of 750 MHz. It now takes the first code within that
tolerance, and runs with KLU: 108 s at tt against 325 s.
