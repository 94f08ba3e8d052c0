Transistor loop at N = 10 counted two locked cycles
===================================================

The row ``lock_n10`` counts the reference cycles at the end of the transistor
loop's 22 whose divided count is right, whose error lies within 200 ps and
whose error moved by at most 25 ps from the cycle before
(``measure.locked_cycles``, the count of the rows at N = 15). At typical and
N = 10, trim 6, it read 9 in ``signoff sim signoff/aaric.toml loop`` at the
three corners and N = 10 (2026-12-25), and 2 in the clean-clone runs of
b343c7d, 90d8056 and 75df046 (2026-12-25), against 5.

The two runs differ only in the trim table's band group 0 (trim 4, then 6).
The run's band lies in group 1, so the difference reaches the deck only as
the value of the trim lines in its first nanoseconds, before the preset band
loads; the open-loop deck of the clean-clone run, run twice more by hand
(2026-12-25), gave that run's waveform byte for byte, so the figures do not
move from run to run of the same tree. The two records end:

.. list-table:: Phase error at the flop over the last ten cycles (ps)
   :header-rows: 1

   * - Run
     - cycles 12 to 21
   * - ``signoff sim``
     - −7, −19, −27, −4, −19, −22, −29, −5, −17, −24
   * - clean clone of b343c7d
     - −6, −17, −27, −5, −19, −22, −29, −4, −19, −25

They agree within 2 ps, but the step from −29 to −5 ps is 24 ps and the step
from −29 to −4 ps is 25 ps, one side of the count's 25 ps each, so the count
ends at 9 in one run and at 2 in the other.

Cause: the settled error is a sawtooth of the modulator's carries. It falls
by 3 to 15 ps a cycle and jumps back by 22 to 25 ps, about the phase that one
carry moves. At N = 10 a fine code
is 1.35 MHz on a 501 MHz ring (typical, coarse code 39), and one fout/4 cycle
is 8 ns, so a carry moves the phase by about 1.35 / 501 × 8 ns = 21.6 ps. At
N = 15 the same reckoning gives 1.42 / 750 × 5.33 ns = 10.1 ps, which is why
the count holds 10 to 12 cycles there. The step is the first-order
modulator's own quantum at fout/4, so the proportional path, which acts on
the error and not on its step, does not shrink it, and neither would another
trim.

Fix: none yet. A smaller step needs a finer fine code at the low end of the
range or the modulator on a faster clock than fout/4, whose timing at the
flow's 250 MHz clock has 0.1 ns of setup slack now. The row stays in
``signoff/pending`` with its figure; no attempt on it has been run.
