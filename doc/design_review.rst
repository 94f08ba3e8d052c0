Design review
=============

The plan was reviewed by reading it against the specification, with hand
calculation and small numerical models and no circuit simulation. Each row
below is a failing case that the review worked through, the fix that the plan
now carries, and the test or run that covers it. A row marked pending has no
test yet because its part is not built, and the same item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every cell on at ss, 125 °C, 1.71 V: a ring sized for 830 MHz on the
       schematic reaches 374 to 664 MHz once extracted, against 790 MHz.
     - serious
     - Minimum length in the signal path, enable pair at the rails, all-on
       sized from the measured main chain with a margin for extraction.
     - ``dco`` bench rows ``dco_low``, ``dco_high`` and ``fine_span`` at the
       three corners (in place, schematic). The extracted core is pending.
   * - 2
     - Typical, 750 MHz: quarter-width cells of 0.42 um force matrix cells of
       about 11 fF, and Q = 45 costs 8.7 to 12.4 mW on the schematic and up
       to 28 mW extracted.
     - serious
     - β near 0.11, minimum length, a DCO budget of 10 mW on extracted
       capacitance.
     - ``power`` row of the ``loop`` bench and the project row ``dco_power``
       (in place, schematic). The extracted re-run is pending.
   * - 3
     - Every search step: logic clocked at 50 MHz samples a 50 MHz divided
       clock, reads a count near zero and runs to the top code.
     - serious
     - Each count is kept by a counter clocked by the counted clock and
       handed over when its window closes.
     - ``rtl/window_count.sv`` counts fout/4 for the search and div for lock
       in their own domains. The ``logic`` bench's 54 cold starts (N = 10 to
       15, three corners, three phases) lock with the divided count checked
       against the reference over 20 us after lock (in place, row
       ``logic_bench``).
   * - 4
     - ss, N = 15: a 64-cycle window of div resolves ±11.7 MHz, and the
       residual takes 35 us to remove against 15 us.
     - serious
     - Geared integral gain and a fine last stage of the search on fout/4.
     - The ``logic`` bench checks that each cold start locks within 15 us on
       the twin of the model and prints its lock time (at most 12.9 us in the
       run named in the README). The ``lock_time`` rows of the model are
       pending.
   * - 5
     - Model, N = 15 after trim: k = 8 gives 2.2 to 4.3 dB of peaking.
     - serious
     - k of 10 to 11 in lock and the trim set from the sampled loop.
     - ``bandwidth`` and ``peaking`` rows at N = 10 and 15 (pending).
   * - 6
     - N = 10 to 12 in lock: a word captured during a carry drops the fine
       code by up to 8 LSB for one cycle.
     - serious
     - The word is held until the modulator's domain acknowledges it.
     - Unit bench ``tb/integral_tb.sv`` (no torn word while the accumulator
       runs, in place). In the ``logic`` bench every case runs the whole
       logic through the same handover at N = 10 to 15, and the divided count
       after lock is checked; the torn-word monitor runs only in the unit
       bench.
   * - 7
     - ff, locked at 750 MHz: a band move switches the coarse enable 16 to
       21 ns before the fine jump, a 0.2 ns phase step.
     - serious
     - Coarse and fine enables switch on the same fout/4 edge, the jump is a
       fraction from a per-band register, loss of lock ignores 128 cycles.
     - Unit bench ``tb/sdm_tb.sv`` (same-edge switching, in place), unit
       bench ``tb/integral_tb.sv`` (a move by the group's fraction each way),
       and the ``logic`` bench's drift cases at the three corners: a band move
       in lock under a drift of 15 kHz/us with no loss of lock (in place).
       Band moves in the model are pending.
   * - 8
     - N = 15 locked: the PFD sits Δz from its own zero and the spur is
       20·log10(fout·g·Δz), −33 dBc at Δz = 100 ps.
     - serious
     - Δz of at most 50 ps, measured by its own bench. The transistor run
       starts from the loop settled with the transistor detector.
     - Project row ``offset`` at the three corners, and the ``spur`` and
       ``static_error`` rows of the ``loop`` bench (in place).
   * - 9
     - CI: about 1,900 devices at 3,000 steps a reference cycle take 21 to
       28 minutes a corner for 42 cycles.
     - serious
     - One reference cycle is timed first, the run starts from the settled
       state, and the DCO bench's sweep is two transients side by side at
       one time step.
     - The ``loop`` bench logs its time a reference period, and the README
       gives the CI time (in place).
   * - 10
     - A 47 MHz residual holds div 4.2 ns ahead, and a divided pulse of two
       DCO periods is sampled low again.
     - minor
     - div is taken from the last 2/3 cell, near 50% duty.
     - Project row ``div_duty`` of the ``divider`` bench (in place).
   * - 11
     - A search that starts at code 128 runs the ring at about 1.33 GHz at the
       fast corner, above the timing of the fout/4 counter, and ends in a
       false calibration failure.
     - serious
     - The search counts at code 0 first, predicts the band from the step per
       code, then steps by 8, 4, 2, 1 and 1 codes.
     - The ``logic`` bench prints the highest frequency that the logic sets at
       each corner (``highest_mhz_ss``, ``_tt``, ``_ff``) and fails a case
       above the frequency to which the divider and prescaler rows are run
       (1.2, 1.6 and 2.0 GHz). The flow's timing of the fout/4 domain is
       pending with the flow.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A Δz of 150 ps at one corner: the transistor run relaxes to the PFD's
       zero within a few cycles, so spur and static error read low while the
       product misses −33 dBc.
     - serious
     - The settling run uses the transistor PFD, pump, flop and bias, so its
       fine word carries the real Δz. The transistor run takes that word,
       corrected in place by an open-loop run of the whole PLL, and starts
       from the flop's zero.
     - ``offset`` row, and ``spur`` and ``static_error`` read on settled
       cycles of the ``loop`` bench (in place).
   * - 2
     - The bare-speed target of 1050 MHz at ss leaves 473 to 840 MHz after an
       extraction loss of 0.45 to 0.8.
     - serious
     - None yet. The schematic reaches 1435 MHz bare and 1242 MHz with wire
       estimates at ss. A bare target of 1760 MHz needs about 62 rows and a
       9-bit code. The drawn ring column decides it.
     - Project row ``dco_bare_high`` of the ``dco_sizing`` bench at ss, at
       least 1760 MHz, unmet and listed in ``signoff/pending``. The extracted
       ring is pending.
   * - 3
     - A band move in lock returns k to 3, and the jump to k = 10 at a
       reversal freezes 2/8 LSB, so decisions stay one-sided past the
       128-cycle mask.
     - serious
     - The accumulator loads the mean of its last two reversal values on the
       gear change.
     - Unit bench ``tb/integral_tb.sv`` (in place), and the ``logic`` bench's
       drift cases: a band move in lock at each corner with no loss of lock
       (in place).
   * - 4
     - A new N after start-up never restarts the search, and balanced
       decisions near 600 MHz can declare lock.
     - serious
     - A change of N or a count-based loss of lock clears lock and reruns the
       search, and lock needs a correct divided count.
     - The ``logic`` bench's ``new_n`` cases (15 to 10 in lock at each corner:
       lock clears, the search reruns, and the loop relocks within 15 us with
       the divided count right) and ``lost`` cases (a 4% step in the ring's
       speed in lock: lock is lost and found again) (in place).
   * - 5
     - Upper search bits decided on 16 to 32 divided cycles end up to five
       steps high, and the search takes 9.3 to 10.9 us.
     - serious
     - Every bit counts fout/4 with overlapping weights, in windows that fit
       15 us.
     - The ``logic`` bench's cold starts at N = 10 to 15, three corners and
       three starting phases, each to lock within 15 us (in place).
