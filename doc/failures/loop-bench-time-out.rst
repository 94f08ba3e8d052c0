Loop bench over its time-out in the whole sign-off run
======================================================

``signoff run signoff/aaric.toml`` stopped the ``loop`` bench at its 40-minute
time-out at every corner, so no loop row had a value. Run alone, a corner had
taken less, but with every bench of the run sharing the machine the DCO fit
took 1051 to 1064 s, the settling run 461 to 480 s, the open-loop run 125 to
154 s, and the transistor run of 28 reference periods had not finished after
another 12 minutes.

Cause: the fit measured the fine row twice, because the global curve picked
a coarse code one off, and each row was a 214 ns transient at 100 steps a DCO
cycle. The transistor run costs about a minute a reference period on this
machine, several times what the run length had been chosen from, and time
steps there are set by the truncation error of the ring, not by the step
limit: 4,042 points over 70 ns at 26.7 ps and at 33.3 ps alike.

Fix:

- The coarse sweep adds five codes about the prior's pick, and Tmax is scaled
  to them before the pick, so the first row lands (one row sweep at every
  corner since).
- The fit's sweeps run at 50 steps a DCO cycle, as the transistor runs do;
  the open-loop run measures the row's offset in place at that step. The row
  is measured at the even fine codes over six periods each, and the local fit
  fills in the odd ones.
- The loop decks save only the probed vectors and use the KLU solver, about a
  fifth faster with edges within a picosecond of the default over 70 ns.
- The settling run is 2.5 us long, and the open-loop run goes beside it.
- The transistor run is 20 reference periods. The loop comes back from the
  phase step in six to eight.

With the first three changes, the settling run at 3 us and the open-loop run
beside it, ``signoff sim signoff/aaric.toml loop settle -j 8`` (three corners
of each, side by side) fitted in 339 to 359 s, settled in 338 to 344 s and
ran the 20 periods in 973 to 1157 s, so a corner took 29 to 31 minutes.

With the settling run at 2.5 us as well, the whole ``make test`` on a clean
clone took 38 minutes, and the ``loop`` corners took 24.5 to 27 minutes
(transistor runs of 45 to 58 s a period).
