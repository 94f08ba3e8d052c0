The divider's delay line stalled the model's runs
==================================================

Symptom
-------

In the clean-clone run of 0cdd2cc (2026-12-24) the model bench's cold start at
ff_n40C_1v89, N = 10 took 959 s of wall time, against 329 s at N = 15 and 459
to 470 s at typical. Its record held 1,519,095 time points against 305,470 to
385,091 in the other five cold starts, and 1,214,378 of them lay between 622
and 634 ns, each about 1e-17 s after the one before. Under the planted
pump_trim_bits fault the cold start at typical, N = 10 ran for 1831 s of wall
time (that run's deck, by hand, 2026-12-24): 2,593,217 of its 2,905,908 time
points lay between 39 and 57 ns, and the loop locked at 11.53 us. A fault's
rows wait for its slowest run, so the stall alone set the length of the fault
phase.

Cause
-----

The stalled time points come in clusters one divider delay apart (804.7 ps at
typical, N = 10, and 624.3 ps at ff, N = 10), and each cluster holds more than
the one before (1, 6, 39, 91, 239, 664, 1859, ... points at typical). The model
delays DIV through a lossless line driven by the oscillator model's 100-ohm
output and open at its end. ngspice's line sets a breakpoint at each port one
delay after its wave bends at the other port. The wave that the open end
reflects returns to the matched source and bends the wave there, so each edge
set breakpoints back and forth along the line, and with the edges of the ring,
the PFD and the logic these multiplied until the run stepped 1e-17 s at a
time. Under ngspice's Sparse solver the same deck stalled too, and raising the
line's breakpoint thresholds (rel=10 abs=10) removed the stall but moved the
phase step's record by up to 11 ps a cycle, since DIV's edges then fall
between time points.

Fix
---

The line is matched at both ends: a 100-ohm load at its far end, whose half
swing a voltage source of gain 2 restores on DIV (``_oscillator_model`` in
``aaric/loop.py``). No wave returns, so no breakpoint is set twice. By hand on
2026-12-24, from that CI run's decks at one ngspice thread each:

- the cold start under the fault at typical, N = 10, took 132 s and locked
  at 11.53 us, as before;
- the cold start at typical, N = 15, took 142 s against 198 s, and locked at
  11.05 us against 11.11 us (the clean-clone runs of bbdacf5 and 0cdd2cc read
  12.208 and 11.108 us there);
- the stalled stretch at ff, N = 10, run to 630.7 ns, took 8.0 s against
  133 s, with DIV's last four edges 3 ps earlier, since the 20 fF on DIV no
  longer slows the line's open end;
- the phase step at typical, N = 15, read 280, 311, 342, 290, 251, 206, 156,
  106, 76 and 56 ps against 283, 313, 344, 293, 254, 209, 157, 105, 76 and 56 ps
  over its first ten cycles, the first cycles 3 ps apart by the same edge
  shift, which the model's probe runs take out of its start.
