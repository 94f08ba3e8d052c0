Lock late after a gear change in mid-swing
==========================================

The first runs of the ``model`` bench at ff_n40C_1v89, N = 10, flagged lock
20.2 us after reset release, against the 15 us of the lock-time row
(``signoff sim signoff/aaric.toml model --corner ff_n40C_1v89 --at ndiv=10`` on
2026-12-23). The same start with the fit rounded in its fifth digit locked in
10.3 us. The fine word, traced from the run's own deck, swung between 3.375 and
5.625 at the acquiring gain (k = 3) with half periods of 10 to 20 cycles. One
decision flipped in the middle of a rise, counted as the fourth reversal, and the
gear change loaded the mean of 4.625 and 4.75 where the loop settled near 4.2.
At k = 10 the integral path walks 2^-10 of a cell a cycle, so the 0.5 cell took
about 500 cycles, and the lock watch saw one-sided decisions all that time. The
logic bench's twin had not shown it, because its decisions carry no noise from
the modulator's handover.

Cause: a reversal was any change of sign, and one gear change jumped the gain by
a factor of 128.

Fix, after the review of the change (``doc/design_review.rst``, the gearing
rows):

- At k = 3 a reversal counts only once three decisions in a row go against the
  swing, and its extreme is the word at the first of them.
- The gain goes through a middle gear, k = 7 (halfway to the lock gain, rounded
  up), for four more reversals, each change of sign counting there, before the
  lock gain. Each change loads the mean of the last two extremes.
- A band move in lock resumes at the middle gear, and one while acquiring at
  k = 3.

The failing deck, rerun with the mended logic image, locked in 11.0 us (a
middle gear of k = 6 and no hold, the first form of the fix). Tried and
dropped on the logic bench's twin: a 1:2:1 mean of three extremes (worst lock
21.8 us), two reversals at the middle gear (15.4 us), and a middle gear of
k = 5 (16.7 us); k = 6, 7 and 8 gave 14.9, 14.0 and 13.8 us before the hold was
added, and the hold alone, with every middle-gear turn held three decisions
too, left the fast corner at N = 10 on the middle gear until 29.7 us, because
that limit cycle turns every cycle.
