Results lost between runs of one control block
==============================================

The first divider testbench stored the 750 MHz results with ``let ratio_15 =
ratio`` and printed them after the frequency search. ngspice stopped at the
end with ``&ratio_15: no such variable``. A vector made by ``let`` after a
``tran`` belongs to that run's plot, and the next ``tran`` makes a new current
plot in which the old vector can't be found. The loop counters kept working
only because they had been made before the first run.

Fix: the divider and prescaler testbenches make every vector that outlives a
run at the top of the control block, before any analysis, where it lands in
the constant plot. ``let`` then updates that vector from any later plot.
