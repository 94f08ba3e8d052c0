The flow bench at the end of the rows
=====================================

In the clean-clone run of f2a603c the ``flow`` bench, on one thread, ended
the rows of ``signoff/aaric.toml`` and held CI at 45.2 minutes, 12 s over
its 45.

Cause: signoff starts a bench's runs in the order in which the rows first
name it, and the flow rows come after those of the loop, model, dco, buffer
and logic benches. The flow therefore started 948 s into the rows, after
their first 22 runs, and its 1174 s ended them, 8.3 minutes after the models
check, the last ngspice run. Most of the flow's time lies in the router's pin
access and its detailed routing (on one thread alone, 4.5 minutes of pin
access in each of the global and detailed route and 13 minutes of detailed
routing).

Fix: the bench gives the flow up to four threads. Run alone, the flow took
9.2 minutes and 26 CPU-minutes on four threads against 26.8 minutes on one,
with the same figures. In the run of 33c77e8 it started 1589 s into the
rows, took 807 s and ended 2.5 minutes before the models check.

Tried and not kept: ``PLACE_DENSITY`` of 0.35 in place of the platform's
0.60, run once alone on one thread beside another flow run, took 22.9 minutes
against 26.8, with 2456 violations after the router's first pass against
2522. Its slack was not read, and the change moves the placement of the
logic that the README's timing figures describe.
