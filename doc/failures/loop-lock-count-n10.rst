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
the count holds 10 to 12 cycles there. The proportional path adds to the
jump: with a correction g a cycle the settled error obeys e[k+1] =
(1 − g)·e[k] + q[k], where q[k] is the phase that the carries add in cycle k,
so the step across a carry is q less g times the error just before it, the
most negative of the sawtooth. At the word's fraction of 0.30 the carries
repeat every four reference cycles (2.5 fout/4 cycles a reference period),
and with g = 0.3 that reckoning gives a jump of 18.5 ps for a carry of 16 ps.
The earlier form of this note said that another trim would not shrink the
step; the runs below show that it does.

Attempts, each ``signoff sim signoff/aaric.toml loop --corner tt_027C_1v80
--at ndiv=10`` on a copy of the tree at 2f3043d changed as stated, outside CI
(2026-12-25):

.. list-table::
   :header-rows: 1

   * - Attempt and named cause
     - Locked cycles
     - Settled error, last ten cycles (ps)
     - Other figures
   * - 1. Band group 1, which holds this band, at trim 4 against 6: the
       proportional path's share of the jump
     - 9
     - −14, −26, −24, −22, −34, −40, −21, −31 (cycles 14 to 21), steps of
       at most 24 ps, carry jumps of 19 ps
     - agreement 12.6%, static error −19.5 ps, spur −46.9 dBc, 6.00 mW
   * - 2. The same group at trim 5
     - 9
     - −4, −19, −17, −14, −28, −32, −13, −24, −33, −12, carry jumps of 19
       and 21 ps
     - agreement 13.8% (transistors 0.2660 a cycle, model 0.2337), static
       error −19.6 ps, spur −46.4 dBc, 6.02 mW
   * - 3. The fine cell's enable pair at L = 0.85 µm against 0.7, trim 6:
       the carry's quantum, which the fine cell sets
     - 10
     - −11, −14, −18, −19, −19, −18, −21, −19, −21, −19
     - agreement 22.7% (transistors 0.2867, model 0.2336), static error
       −17.8 ps, spur −45.3 dBc; the dco bench read the fine span at 1.959
       of the largest coarse step at typical, against 2.111

Each attempt met the count. Attempt 3 shows more than the quantum: its fine
code was 7% smaller, but its word's fraction moved from 0.30 to 0.62, where
the carries at this spacing left the error within 4 ps from cycle to cycle,
so the count there says as much about the fraction as about the cell. Its
agreement, 22.7%, misses the 20% of ``agreement_n10``. The enable pair sets
little of the fine cell's share: at ss_125C_1v71 the fine span fell from
1.982 to 1.805 at L = 1.0 µm and to 1.769 at 1.25 µm (dco bench, 2026-12-25),
since the cell's minimum-width signal pair loads the stage net as before.

Why the table keeps trim 6 for the group: the trim is the trim table's, and
``make trims`` sets each band group to the trim whose worst run lies nearest
a correction of 0.25 a cycle on the model. Band group 1 holds this band and
that of ff_n40C_1v89 at N = 15; on this tree's model runs the two correct
0.278 and 0.233 a cycle at trim 6, and trim 5 would put the second at 0.205.
The transistors correct faster than the model (at this point 0.302 against
0.268 in the clean-clone run of 75df046), so the table, aimed on the model,
selects a higher trim than the transistors need. That bias is open as
``loop_n11_14`` in ``signoff/pending``, and the table is regenerated from the
model once it is mended.

Fix: none adopted in the circuit or the table. In the clean-clone runs of
89aa5ee and ba9fe34 (2026-12-25), with band group 1 still at trim 6, the count read 11:
the table's band group 0 had moved from trim 6 to 8 (``make trims``), which
reaches this deck only as the trim lines' value in its first nanoseconds, as
between the two records above, and the record ended −9, 5, −14, −21, −3, −15,
−12, −10, −21, −23 ps (cycles 11 to 20), with steps of at most 19 ps. The
other figures there: agreement 6.6% (transistors 0.3002 a cycle, model
0.2815), static error −12.3 ps, spur −51.5 dBc. The row is met in those runs
and leaves ``signoff/pending``, as signoff requires of a pending row under
which nothing fails. The cause above stays: the carries' steps lie within a
few picoseconds of the count's 25 ps at this point, so a change that barely
reaches the deck can move the count either way.
