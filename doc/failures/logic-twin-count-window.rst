Divided-count check on reference edges
======================================

The logic bench's check of the divided frequency counted div and reference
edges over a span that began and ended on a reference edge. A locked div edge
lies within a few picoseconds of that edge, on either side, so the two counts
could differ by two without any slip, and in a run of the logic bench on the
working tree before the fix 15 cold starts failed with 1001 div edges to 999
reference edges while the loop held its phase.

Fix: the span starts and ends on the falling reference edge, half a period from
any locked div edge, and is a whole number of reference periods.
