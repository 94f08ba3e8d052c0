DCO bench close to its time-out and the machine's memory in the whole sign-off run
===================================================================================

The CI run of a landing failed after 2610 s with ``make test`` ending in an
error from ``signoff run``. The part of its output that was kept shows only
the pending list, not which check failed. In the clean-clone run of the same
code on this machine (2393 s, SIGNOFF OPEN), the ``dco`` bench at
ss_125C_1v71 had taken 28 minutes 45 s against the 30 minutes that a run of
a bench may take, every other run was under three quarters of its limit, and
the landing's run took 9% longer in all. The DCO bench at the slow corner is
the likely failure; the memory found below is the other candidate.

Cause: the bench swept 103 codes in one transient on one thread, at the time
step of the fastest code (100 steps a cycle at 822 MHz): 711 ns of ring at
12 ps, 58,000 steps at about 30 ms a step with the other benches sharing the
machine. The deck kept every vector of the run, which grew ngspice by 53 kB a
step (1.34 GB with the kit's models loaded and 2 ns run, 1.43 GB after 20 ns),
so about 3 GB more by the end of the slow corner's sweep.

First fix, which failed: the codes were split into four transients side by
side at each corner. In the next clean-clone run, twelve DCO runs and five of
the buffer bench's mismatch samples, each holding 1.3 to 2.2 GB, ran the
machine's 23 GB out: the kernel killed four ngspice runs, and the dco bench
failed at ss.

Fix:

- The DCO decks save only v(out) and i(vdd). A 20 ns piece of the sweep held
  1.34 GB against 1.43 GB, and ran in 48 s against 65 s.
- The DCO decks use the KLU solver, which ran a 40 ns piece of the sweep in
  62 s against 82 s with the edges equal to 0.1 ps.
- ``dco.sweep`` splits the codes by expected frequency into two transients
  that run side by side, one thread each, with the longer as short as the
  split allows; with three corners at once that is six runs of about 1.34 GB.
- Every run keeps the step of the fastest code of the whole sweep. A first
  try gave each run the step of its own fastest code: the two codes either
  side of a split then came from different steps, and the largest coarse step
  at ss read 4.66 MHz (codes 84 to 85, across a split) against 4.49 MHz in one
  run.

``signoff sim signoff/aaric.toml dco --corner ss_125C_1v71,tt_027C_1v80,ff_n40C_1v89 -j 3``
then took 842 s at ss, 704 s at tt and 616 s at ff (1666 s, 1358 s and 1175 s
of ngspice time summed over the two runs of each). The largest coarse steps
read 4.492, 6.260 and 8.957 MHz (ss, tt, ff) against 4.492, 6.260 and 8.96 in
one run, and the fine spans 2.014, 2.146 and 2.231 against 2.006, 2.144 and
2.238, where the two ends of the fine row fall in different runs or follow
different codes. Six runs at once cost
about as much ngspice time a step as one run did beside the whole sign-off
run, so the sweeps share the machine's memory bandwidth more than its cores.

The ``buffer`` bench, with eleven runs (the nominal and ten mismatch
samples), also measured a second code after a first one that already lay
within its 3 MHz of 750 MHz. It now takes the first code within that
tolerance, and runs with KLU: 108 s at tt against 325 s.

In the clean-clone run of ``.ci/run`` that followed (commit a7fc9b2), it
exited 0 after 43 minutes with SIGNOFF OPEN. The dco bench took 13, 16 and
20 minutes at ff, tt and ss (1540 s, 1887 s and 2332 s of ngspice time), the
memory in use on the machine, read every 10 s, peaked at 15.7 GB, and the
kernel killed no process. The loop bench, which starts after the dco bench
and the first five buffer samples, took 31 of its 40 minutes a corner.
