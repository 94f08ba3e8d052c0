The detector's decision read by fifty flops on its own edge
===========================================================

The sampling flop's decision EARLY went straight into the integral path (its
choice of the raised or the lowered word for all 16 accumulator bits, its
band moves and sign hold) and into the lock detector (its last decision,
early count and run counter), about fifty flops clocked by the same
reference edge on which the flop decides. The flop's output changes 0.22 to
0.43 ns after that edge for a clear decision and up to 0.55 ns near zero
skew, where the integral path holds it in lock, and the logic's flops are
clocked after their tree's insertion delay, of the same order. Flops of one
cycle could read different decisions: a torn capture could move the word by
a fine code or more, or the band without its fraction. Neither the twin
(EARLY 100 ps after the edge, read at the next one) nor the co-simulation
could tear a capture, and the SDC's 4.0 ns input delay with no minimum timed
neither setup nor hold on the real path.

Cause: the decision crossed from the flop's resolution into a synchronous
domain with no single point of capture.

Fix: one register, ``early_held``, takes EARLY on the reference's falling
edge, and every consumer reads that copy on the next rising edge, the same
cycle of latency as before. The SDC gives EARLY a -max input delay of 0.6 ns
and a -min of 0.2 ns from the flop's clock-to-output at the three corners,
which the loop bench's flop fit prints, and ``make timing`` reports the path
to the register at both corners. ``tb/capture_tb.sv`` drives EARLY changing
in the rising edge's time step, just after it and near the falling edge, and
checks that the accumulator takes only the raised or the lowered word and
that a band move carries its fraction: the logic without the register failed
70 of its 984 checks, and with it none.
