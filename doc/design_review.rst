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
       the twin of the model and prints its lock time (at most 13.75 us in the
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
       (1.2, 1.6 and 2.0 GHz). The ``flow`` bench times the routed logic's
       fout/4 domain at 250 MHz, the acquisition peak over four (row 18 of
       the fourth review).
   * - 12
     - Today's benches take about 200 CPU-minutes, and a ngspice model of
       about 100 s a simulated microsecond makes 36 cold starts of the logic
       bench 360 CPU-minutes, over 80 minutes on 8 cores and over 5 hours on
       2, against the 120 minutes after which a landing is refused.
     - serious
     - Each bench prints its ngspice CPU time, and the README keeps a table
       with a 2-core estimate. The logic bench sweeps N, corners and phases
       on the Icarus twin. The agreement row uses the loop bench's own
       transistor run, and cold starts stop at the lock flag.
     - Python benches print ``cpu_s`` (CPU time of their child processes)
       and the decks end with ngspice's ``rusage time``. The ``model``
       bench's cold start stops at the lock flag and costs about 22 s of
       ngspice time a simulated microsecond (tt, N = 15). The README's CPU
       table gives each bench's time in the clean-clone run of 5f65515, with
       the 2-core estimate: about 482 CPU-minutes, 91 minutes on 8 cores, so
       the 45-minute and 2-core aims are not met yet.
   * - 13
     - Resizing the ring after extraction costs power: 62 rows of the same
       cell raise all-on at ss only to about 1.3 GHz, and at an extraction
       factor of 0.45 the core's power grows from 6.55 to 14.6 mW.
     - serious
     - The drawn core starts from one extracted stage slice, measures k, and
       sizes the cell from it with the power row checked. The logic and model
       take every DCO figure from the code sweep at run time.
     - In part. The core is drawn (``layout/dco_core.tcl``) and signed off
       alone (``signoff/dco_core.toml``): its ring bench reads every cell on
       at 1065.2, 1420.3 and 1912.1 MHz extracted at ss, tt and ff, an
       extraction factor of 0.742 against the schematic with no wire at ss,
       with 185 to 214 fF of drawn wire on each stage net
       (``doc/layout.rst``). At 1065 MHz the cells are not resized. Outside
       CI, the ``dco`` bench on the extracted core (``signoff sim``,
       2026-12-25, ``doc/layout.rst``) read the power near 750 MHz at 9.25 mW
       at typical against 7.64 on the schematic, under the row's 10 mW, with
       every dco row met at its corners; in CI the loop's benches still run
       the schematic (``signoff/pending``, ``layout``).
   * - 14
     - After a 300 ps step the error decays as (1 − g)^n. With g = 0.39 on
       transistors and 0.25 in the model, a per-cycle comparison passes at
       20% while the bandwidths are 4.0 and 2.3 MHz.
     - serious
     - Agreement is the relative difference of the fitted per-cycle
       correction g of the model against the transistors, over the smaller
       of the two.
     - ``tests/test_response.py``: 0.30 against 0.25 reads 20% in both
       orders, the review's 0.39 against 0.25 reads 56%, and a record that is
       short, holds a NaN, starts at zero, grows or lies in the noise fails.
       Row ``agreement`` of the ``loop`` bench at the three corners, with
       both records from the fifth reference edge and the transistor pump on
       the logic's enable: in the clean-clone run of 3827039 it missed at
       every corner (33.1% at ss, 23.5% at tt, 25.7% at ff, its best figures;
       33.3, 36.3 and 40.9% in the run of 5f65515). After the fifth
       recorded attempt (``doc/failures/model-agreement-fast.rst``) it is met
       at every corner: 9.2, 14.5 and 6.0% at ss, tt and ff in the
       clean-clone run of bbdacf5. The figures of f1897b1 came from records
       that started before the pump and the word were in the same state.
   * - 15
     - Capacitance-only extraction can't see a stage net's resistance: 180 Ω
       of minimum met2 to 190 fF adds about 17 ps to a 127 ps stage, so the
       ring runs about 13% slower than its extraction.
     - serious
     - Stage nets and OUT in met2 or above with a path resistance under
       about 60 Ω, recorded in the layout note and printed by the ring bench.
     - Rows ``stage_net_resistance`` and ``stage_net_lag`` of
       ``signoff/dco_core.toml``: the ring bench's post script traces each
       stage net on the drawn GDS through its joints, counts every via cut,
       and prints the worst path, 15.09 Ω at ss_125C_1v71 against 60, and
       the Elmore bound on its delay, 3.964% of the stage against 5%
       (``doc/layout.rst``; seventh review, finding 31).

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

Third review: the integral path's gearing
-----------------------------------------

The gain of the integral path was changed after the loop model flagged lock
late at the fast corner (``doc/failures/model-gear-change.rst``). One reviewer
read the specification and the changed plan only, and worked the cases with a
behavioural model of the sampled loop in Python, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A decision flipped by noise counts as a reversal. At a middle gear of
       k = 6 the swing is only ±4 to 40 ps, so a flip can fall anywhere in
       it, and one flip in each gear leaves 0.47 to 0.58 of a cell at k = 10
       and lock 22.5 to 23.3 us after reset.
     - serious
     - At k = 3 a reversal counts once three decisions in a row go against
       the swing, with its extreme taken at the first of them. At the middle
       gear (k = 7) every turn counts, because that limit cycle can turn
       every cycle and three in a row left the fast corner at N = 10 on the
       middle gear until 29.7 us in the logic bench. Its swing at k = 7 is
       half of that at k = 6.
     - Unit bench ``tb/integral_tb.sv`` (a lone flip, held reversals, the
       middle gear, lone flips that keep k = 3) and the ``lock_time`` row of
       the ``model`` bench at N = 10 and 15 at the three corners. The
       reviewer's bench case that forces a flip at every cycle of each gear,
       and a sweep of start errors and perturbed fits, are not built.
   * - 2
     - The middle gear adds about four reversals, 70 cycles, and the settle
       line of the lock-time budget (2.0 us, 3.3 us with the lock window)
       becomes 3.4 to 4.5 us, so 15 us holds only while the band search
       keeps to its 7 us.
     - minor
     - The lock-time row is judged on the model at every corner, N = 10 and
       15. The plan's budget table is not ours to edit, and this table
       records its new settle line of about 3.5 us.
     - Row ``lock_time`` of the ``model`` bench (in place).
   * - 3
     - A band move in lock that returns to k = 3 swings the phase by 85 to
       139 ps for about 2 us under the 128-cycle mask.
     - minor
     - A move in lock resumes at the middle gear, and one while acquiring at
       k = 3.
     - The ``logic`` bench's band-move cases in lock at each corner (in
       place, on the twin). The model run of a band move in lock is not
       built.

Fourth review: the logic and the model as built
------------------------------------------------

Two reviewers read the logic with its benches, and the model, the agreement
run and the jitter estimate, and recomputed from the clean-clone run of
3873d97. Numbers follow the plan review's third round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The pump bench's four skews give +5.1 and −2.2 fC at zero skew at tt,
       mostly from the PFD's late release of the early side, which the linear
       pump model leaves out, so the agreement row misses by 23 to 33%.
     - serious
     - A charge offset on each side and the transition's width, fitted from
       skews near ±10 and ±30 ps at each corner.
     - The block fit's near-zero slice (trim 8, six skews within about 60 ps
       of zero) and ``near_zero`` of ``aaric/blocks.py``, with known-answer
       tests in both orders of the sides and a missing skew that fails. The
       behavioural PFD's two early releases and UP release are solved at each
       corner to meet the cell's offsets and its charge at zero skew: +5.10,
       −2.18 and +1.28 fC in the cell at tt against +5.01, −2.18 and +1.29 in
       the model (block fits at the three corners, by hand on 2026-12-23).
       With it and row 17 the row read 9.2, 9.0 and 20.4% at ss, tt and ff
       in the clean-clone run of 125c897, and 9.2, 14.5 and 6.0% in that of
       bbdacf5, once the model's step took its offset from probe runs.
       The transition's width is fitted (45 to 59 ps) and logged, but the
       model's ramp is 20 to 32 ps wide, set by its offsets
       (``doc/loop_model.rst``).
   * - 17
     - The agreement fit takes its offset from cycles 12 to 17 of an
       unsettled 18-cycle record: a true g of 0.19 fits as 0.210.
     - serious
     - One common window of error for both records, with the offset free or
       taken from the model's long record, and a known-answer test.
     - ``fit_common`` of ``aaric/response.py``, used by the ``loop`` bench,
       and its tests in ``tests/test_response.py``: a true g of 0.19 on an
       unsettled 18-cycle record reads within 2%, where the former fit read
       0.210. The row is met at the three corners in the clean-clone run of
       bbdacf5 (``doc/failures/model-agreement-fast.rst``).
   * - 18
     - In acquisition a long UP pulse lifts VP to I·R and the ring to 940 to
       954 MHz, while the twin logged the code's peak alone (766 to 790 MHz),
       so the fout/4 domain would be timed at 197 to 207 MHz against 235 to
       239 MHz.
     - serious
     - The twin logs the peak of the whole frequency, code and VP together,
       and the shortest fout/4 period, and the model's cold start logs both
       from its ring and fout/4 periods. The flow times fout/4 at 250 MHz,
       above the peak over four.
     - The ``logic`` bench prints the peak of the whole frequency at each
       corner and fails a case above the divider and prescaler rows' reach:
       940.9, 940.5 and 954.2 MHz at ss, tt and ff, shortest fout/4 period
       226.3 MHz, in the clean-clone run of 5f65515. The ``model`` bench
       prints ``ring_peak_mhz`` and ``ck4_peak_mhz`` of each cold start (939.1
       and 233.4 MHz at tt, N = 15, the highest of that run). The ``flow``
       bench holds fout/4 at 4.0 ns on the routed logic (in place).
   * - 19
     - The restart check read a bit that the register block ties to 0, so it
       passed whatever restart did, and the band move was tried with the
       drift one way only. (The jitter estimate's part is row 19 below.)
     - serious
     - A restart case in lock, and a drift case each way.
     - The ``logic`` bench's ``restart`` cases at each corner (lock clears,
       the search reruns and the loop relocks within 15 us with the divided
       count right) in place of the register check, and its ``drift_up`` and
       ``drift_down`` cases at each corner, each checking that the band moved
       one code the drift's way with no loss of lock. All passed in the
       clean-clone run of 5f65515 (in place).
   * - 19
     - The VP noise transfer and the ISF's alignment with the noise profile,
       the two largest lines of the jitter estimate, have no known-answer
       test.
     - serious
     - Known-answer tests of both, with garbled inputs that fail.
     - ``tests/test_jitter.py``: the VP noise of a filter with a closed-form
       impedance (4kT/R of the resistor and the gated pump's noise, scaled
       with its current) within 1% from 1 kHz to 10 GHz; a kicked ring whose
       sensitivity peaks at a known phase, recovered within 1/64 cycle, with
       the aligned and opposite noise in the closed-form ratio, which a
       shift of 1/16 cycle fails; and each VP file missing, truncated,
       garbled or on another sweep fails. A VP half that adds no noise now
       fails too.
   * - 20
     - The clean-clone CI took 64 to 70 minutes on 8 cores and about 380
       CPU-minutes, over 190 minutes on 2 cores.
     - serious
     - Fits from short sweeps, one deck for the pump trims, no more
       transistor periods than the records need.
     - Partly. The loop's DCO fit measures the fine row over three periods,
       the block benches keep only the records that their figures need, the
       divider fault stops at its miscount, and the model's phase step is
       aimed by probe runs. Results are no longer shared (row 23): one model
       run a corner serves both ratios, the settling rows read the loop
       bench's own run, the behavioural runs other than the phase step take
       80 ps steps, and the model's divider line no longer stalls runs on its
       breakpoints (``doc/failures/model-line-breakpoints.rst``). The
       clean-clone run of fe905a3 took 61 minutes and 320 CPU-minutes on 8
       cores, at least 160 minutes on 2, on a machine whose unchanged benches
       ran 18 to 36% slower than in the run of a07a998 (42.2 minutes and 256
       CPU-minutes for ``signoff run`` alone, with shared results); the pump
       fault's three model runs (row 24) took 13.7 minutes of it. Over 45
       minutes and 240 CPU-minutes (``ci_time`` in ``signoff/pending``). The
       README gives each bench's time, the attempts and what is left.
   * - 21
     - The modulator's path from the fraction through the dithered sum, the
       carry, whole + carry, the clamp and the thermometer to ``fine_en``
       takes 11.6 ns with the slow Liberty against the 4.17 ns of fout/4 at
       240 MHz, and the reference domain's path through the integral path's
       shift takes 21.3 ns against 20.
     - serious
     - The thermometer codes of whole − 1, whole and whole + 1 are formed at
       capture and selected by a registered carry, the residue is added a
       nibble a cycle, and the integral path's step is a register loaded
       with the next cycle's gear.
     - ``make timing`` in CI: the stock flow to the clock tree, timed with the
       slow and the fast Liberty and a 5% derate, every domain positive in
       setup and hold (worst 0.101 ns setup, fout/4 domain, slow; 0.116 ns
       hold, reset removal, fast) in the clean-clone run of 5f65515. The unit
       benches ``sdm_tb`` and ``integral_tb`` and the logic bench keep every
       case (``doc/failures/logic-modulator-timing.rst``). The ``flow``
       bench now routes the logic in CI, reads the worst setup and hold
       slack over both corners from the flow's own metrics and times each
       domain on the routed design (README, Timing).

Fifth review: the logic at its clocks and the model close-out
-------------------------------------------------------------

One reviewer read the change from 3873d97 to a07a998 (the modulator and
integral path rebuilt for fout/4, the flow's timing scripts, the PFD and pump
fitted near zero skew, the common-window agreement fit, the results store, the
model's probe runs and the retargeted pump fault), and a second ran the loop
bench at typical and N = 10 and took its records apart cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At typical, N = 10 and trim 8 the agreement read 82.6%: the transistor
       ring held the integer of the open-loop run on ``dco_core`` alone (5)
       while the word in the whole PLL was 4.32, so it ran one fine code fast
       until the modulator took the word, and the error fell before the pump
       acted.
     - serious
     - Both rings start on the integer of the word that the whole PLL needs.
     - In place. The transistor ring holds the integer of the word in place,
       with the reference placed against divided edges carried from the
       open-loop run at the difference of the two codes on the fitted row
       (``transistor_loop`` and ``OpenLoop.divided`` in ``aaric/loop.py``,
       with tests; ``doc/failures/loop-start-integer.rst``), and the model's
       ring holds the integer of its own word, so both start on the integer
       of the word that the whole PLL needs. The loop bench runs at typical
       and N = 10 in CI, with rows ``agreement_n10``, ``lock_n10``,
       ``spur_n10`` and ``static_error_n10``: ``signoff sim`` of the loop
       bench there (2026-12-25, trim 6) read 6.6% (transistors 0.2856 a cycle,
       model 0.2679), 9 locked cycles, a start of 345.6 ps, static error
       −17.3 ps and spur −39.8 dBc; the clean-clone run of 75df046 read
       12.6%, 2 locked cycles, 344.6 ps, −17.2 ps and −40.0 dBc, so
       ``lock_n10`` was unmet there, and the clean-clone run of 89aa5ee,
       at the same trim, read 6.6%, 11 locked cycles, 344.2 ps, −12.3 ps
       and −51.5 dBc, every row met; the count sits near its bound at this
       point (``doc/failures/loop-lock-count-n10.rst``). At ff and N = 10, outside
       CI, at trim 4 of the former table (``signoff sim``, 2026-12-25), five
       transistor cycles lay in the common window and the fit read 29.2%
       (transistors 0.2386, model 0.1847); at trim 8, the present table's
       for that band (``signoff sim``, 2026-12-25), three transistor cycles
       lay in it and the fit read 12.6% (transistors 0.3071, model 0.2727),
       with 5 locked cycles, static error 1.8 ps and spur −35.5 dBc; at ss
       and N = 10, trim 7, the fit read 18.7% (transistors 0.2760, model
       0.2325), with 9 locked cycles. Neither point is in CI; they stay open
       as ``loop_n10`` in ``signoff/pending``.
   * - 23
     - Benches shared results through a store (``aaric/shared.py``), so the
       settle bench's rows and one model run in two printed figures that
       their own run did not simulate, and the store's key left out
       ``benches/``.
     - serious
     - The store goes; each bench simulates what it prints, with fewer
       benches: the loop bench prints its own settling run's locked cycles,
       and one model run a corner fits the blocks once and runs the model at
       N = 10 and 15.
     - In place: ``aaric/shared.py``, its tests and the settle bench are
       removed, ``loop.settle_locked_cycles`` is the settling rows' figure,
       and the model bench prints the rows of both ratios
       (``benches/model.py``). The rows and their cost are in the README.
   * - 24
     - No planted circuit fault moved a row of the model: pump_trim_bits
       failed a typical-only models check whose pump keeps fixed weights.
     - serious
     - pump_trim_bits fails the bandwidth row at N = 10 on the merged model
       run (three runs).
     - In the clean-clone run of fe905a3 the fault was
       ``fails = "spec:bandwidth_n10"``, and the model under the fault read
       4.940 MHz at typical against 3.005 without it, outside the row's 4 MHz
       (3.907 at ss_125C_1v71 and 1.751 at ff_n40C_1v89), and the fault was
       caught; in the run of 75df046 it read 4.940, 3.907 and 3.455 MHz.
       That fault reran the model at three corners, 13.7 minutes of CI, and
       only typical left its row. The fault now fails
       ``bandwidth_centre_n10``, a project row at typical that holds the
       bandwidth after trim within 1 MHz of the middle of 1 to 4 MHz, where
       the trim table's aim is set, so it reruns the model at typical alone.
       In the clean-clone run of 0d11dff the model under the fault read
       4.940 MHz at typical, outside the row's 3.5 MHz, and the fault was
       caught; the faults' part of CI took 319 s, against 821 s in the run
       of 75df046. In the clean-clone run of 89aa5ee, with the PFD fitted at
       each run's trim, it read 4.940 MHz again, against 2.863 without the
       fault, and was caught.
   * - 25
     - The models check runs ``pfd_model`` with its defaults (trelease_up
       491 ps) while the loop model runs each corner's fit (508.7 ps at tt),
       and the near-zero fit is made at trim 8 alone, where the table runs
       trims 4 to 10.
     - serious
     - The models check takes the corner's fitted PFD and pump settings, and
       the near-zero fit covers the table's trims.
     - In place. The models check fits the blocks on the transistor cells
       at its corner first (``blocks.fit_cells``: the pump bit by bit, the
       filter, the flop and the PFD's three times near zero skew at trim 8,
       the middle of its trims) and runs ``pfd_model``, ``pump_model`` and
       ``bbpd_model`` with those settings, as the loop model does. The PFD's
       near-zero fit is made at the trim that each run of the loop model
       takes: in the ``model`` bench at the table's trim for each ratio's
       band, once the DCO sweep has given the bands, and in the ``loop``
       bench at the run's trim; ``pfd_parameters`` refuses a trim that was
       not fitted (``tests/test_blocks.py``). ``signoff sim`` of the models
       check at typical (2026-12-25) read the pump's charge −6.07%, the
       PFD's −5.61%, the bias's −0.24%, the chain's −9.34%, the reset pulse
       10.07% and the flop's decisions the same, against −4.21, −3.42,
       −0.25, 5.13, 9.65 and the same with the defaults in the clean-clone
       run of 0d11dff; the chain's worst is at trim 0 and −300 ps, a trim
       that the table never selects. At typical the fit put ``tearly_dn`` at
       31.41 ps at trim 6 and 23.34 ps at trim 7, and the model's bandwidth
       moved from 3.005 to 2.863 MHz at N = 10 and from 2.453 to 2.405 MHz at
       N = 15. With the fit at each run's trim, ``make trims`` moved band
       group 0 from trim 6 to 8 (``doc/loop_model.rst``). The clean-clone
       run of 89aa5ee read the models check's figures as above, and on its
       model runs ``aaric/trims.py`` returns the table unchanged.
   * - 26
     - Nothing holds the flow's fout/4 clock (250 MHz) to the measured peak:
       ``ck4_peak_mhz`` has no row, and the margin is 5 to 10%.
     - serious
     - A project row holds the logic bench's and the model's ck4 peak under
       the SDC's clock, and the twin runs once with trim 15 written.
     - In place. Rows ``ck4_peak_model`` (the model's cold starts at N = 10
       and 15, every corner) and ``ck4_peak_twin_ss``, ``_tt`` and ``_ff``
       (the logic bench at each corner's fit) hold the shortest fout/4
       period under 250 MHz, and the logic bench's cases ``cold_trim15_*``
       write trim 15 to every band group while the bias settles, at N = 10
       and 15 and each corner's fit. ``signoff sim`` of the logic bench
       (2026-12-25) read 220.3, 226.6 and 210.9 MHz at the ss, tt and ff
       fits, with the trim-15 cases locked in 10.85 to 11.81 us, and of the
       model bench 191.7, 209.1 and 193.5 MHz at ss, tt and ff. The peak
       stays under the clock, so the design adds no bound. The modulator
       still takes the fraction on the first stage of req's synchronizer:
       the reasoning is in the README's Timing section and in
       ``rtl/sdm.sv``, and ``sdm_tb`` toggles req in the time step of a
       capture edge and just after one, writes a part-loaded fraction, and
       checks that the next edge replaces it and that the word's mean holds.
   * - 27
     - The transistor loop and settling runs hold trim 8, which the table
       never selects at N = 15 (7 at tt, 10 at ss, 6 at ff).
     - serious
     - The transistor and settling runs take the trim from the logic's
       cp_trim, and the model runs at the same trim.
     - In place. The transistor loop, its settling run and the loop bench's
       model step take the table's trim for the band of the run
       (``table_trim`` in ``aaric/loop.py``), the transistor run checks that
       the logic's ``cp_trim`` equals it while the pump acts, and the loop
       bench fits the cells with the near-zero slice at that trim.
       ``signoff sim`` of the loop bench at N = 15 (2026-12-25), at trims 10,
       7 and 6 at ss_125C_1v71, typical and ff_n40C_1v89, met every row: 10,
       10 and 11 locked cycles, starts of 357.2, 367.7 and 379.9 ps, static
       error 1.0, 4.8 and 11.5 ps, spur −43.2, −42.3 and −40.4 dBc, 8.561 mW,
       agreement 1.9, 9.2 and 15.5%, and 111, 91 and 63 locked cycles of the
       settling run. The clean-clone run of 75df046, whose table differs in
       band group 0 alone, read 10, 10 and 12 locked cycles, 357.2, 367.7 and
       382.1 ps, −0.3, 4.8 and 12.9 ps, −44.2, −42.3 and −43.1 dBc, 8.561 mW,
       5.3, 9.2 and 12.8%, and 113, 91 and 63, every row met. The
       clean-clone run of 89aa5ee, whose table differs again in band group
       0 alone and whose model step runs the PFD fitted at the run's trim,
       read 10, 10 and 10 locked cycles, 357.1, 368.3 and 376.0 ps, −1.6,
       5.5 and 14.1 ps, −44.3, −42.7 and −39.3 dBc, 8.561 mW, 3.6, 8.2 and
       15.7%, and 113, 91 and 63, every row met.

Sixth review: the loop at its operating points as built
--------------------------------------------------------

One reviewer read the change from a07a998 to 0fee574 (the loop at the
table's trims and at N = 10, the step's start, the regenerated trims, the
fout/4 peak rows) with the logic, the SDC and the records of a clean-clone
run, and worked the lock detector, the trims at N = 11 to 14, the extracted
core's margins and the mode changes by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The sampling flop's decision EARLY entered about fifty flops of the
       logic directly (the integral path's raised or lowered word, its band
       moves and sign hold, the lock detector's counts), clocked by the same
       reference edge after their tree's insertion delay, while the flop's
       output changes 0.2 to 0.6 ns after that edge. Flops of one cycle
       could read different decisions, and one torn capture could move the
       word by a fine code or the band without its fraction. The SDC gave
       EARLY 4.0 ns of input delay with no minimum.
     - serious
     - One register, ``early_held`` in ``rtl/aaric_logic.sv``, takes EARLY
       on the reference's falling edge, and every consumer reads it on the
       next rising edge, the same cycle of latency as before. The SDC gives
       EARLY a -max input delay of 0.6 ns and a -min of 0.2 ns from the
       flop's clock-to-output at the three corners.
     - In place. ``tb/capture_tb.sv`` (in ``make rtl-test``) drives EARLY
       changing in the rising edge's own time step, 300 ps after it, 50 ps
       before the falling edge and 1 ps before it, and checks on every cycle
       that the accumulator takes only the raised or the lowered word and
       that a band move carries its fraction: 984 checks passed, 0 failed,
       where the logic before the register failed 70 of them. The loop
       bench's flop fit prints the clock-to-output for a clear decision and
       near zero skew (``flop_clock_to_output_fast_ps``, ``_ps`` and
       ``_near_ps``); fits of the flop by hand on 2026-12-25 read 219 to 250
       ps for a clear decision at ff_n40C_1v89, 287 to 325 at typical and 381
       to 431 at ss_125C_1v71, and 317, 470 and 552 ps near zero skew.
       ``flow/timing.tcl`` prints EARLY's path to its register as its own
       row, on the routed design in the ``flow`` bench (README, Timing). The logic bench keeps 0 failures on its 81 cases
       with every figure as before, and the co-simulated logic is the RTL
       itself, so the model and the transistor loop carry the register.
   * - 29
     - At ss and N = 15 the table already selects trim 10, and trim 15 gives
       1.34 times its current. After extraction Kdp and the fine LSB fall
       with the ring's speed, and the table would clamp at 15 with no
       message.
     - serious
     - ``make trims`` fails when a band group needs a trim above 15 (or
       below 0), and the drawn core keeps the proportional cell's share of
       stage current.
     - In place for the table: ``aaric/trims.py`` raises ``OutOfReach``
       and ``make trims`` stops with "trim table not written", with pytest
       cases of a known answer (``tests/test_trims.py``); the README gives
       each band group's trim and its current at trim 15 over the current at
       that trim. On the drawn core, outside CI, the ``dco`` bench read Kdp
       near 750 MHz at 0.259 GHz/V at ss_125C_1v71, 0.344 at typical and
       0.443 at ff_n40C_1v89 (0.420 at typical on the schematic), and
       ``make trims`` on the extracted core, outside CI, needed trim 13 at
       ss and N = 15, where trim 15 gives 1.13 times its current
       (``doc/layout.rst``); the trims refitted in the product are pending
       with the loop on the drawn core.
   * - 30
     - Between N = 10 and 15 the model's correction lies more than 20% below
       the transistors': at typical and N = 12, trim 6, the agreement read
       22.3% in the reviewer's run outside CI.
     - serious
     - The cause is found from the N = 12 records cycle by cycle and mended
       in the model or the step's start, and a make target outside CI runs
       the loop at typical at N = 11 to 14.
     - Pending (``loop_n11_14`` in ``signoff/pending``): not run here.

Seventh review: the drawn ring core, and CI before the loop moves onto it
--------------------------------------------------------------------------

One reviewer read the drawn core and the records of the clean-clone run of
94776e8, measured the core extracted with resistance and the run's used
memory, and worked the stage nets' resistance and the loop's time-step
control by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Each stage net's two metal2 spines were joined only by a metal3
       jumper above the array, with one via2 cut at each end in series,
       while its drivers and largest loads sit at the foot of the columns.
       The worst path was 61.7 to 63.5 Ω at ss counted in series (50.29
       printed) and the lag 8 to 11% of the stage. Extracted with
       resistance, every cell on ran 28% slower at typical and 23% at ss.
       The supply straps, pinned at the top, dropped an estimated 45 to 50
       mV at the main inverters.
     - serious
     - Joints beside the main inverters and at least every quarter of the
       height with 2 x 2 via2 cuts; every cut counted; a lag row; supplies
       fed so that the main inverters see under 1% drop; the ring run once
       with resistance at ss and typical, within 10% of capacitance alone.
     - In place but for the 10% (``doc/layout.rst``). Joints at six
       heights, at most 45.1 um apart, each with 2 x 2 via2 cuts; the main
       inverter's drains on 20 via1 cuts, its gates fed from both ends and
       its sources on metal1; each supply a ring of metal2 and metal4 with a
       metal3 bus along the main inverters' rails. ``benches/ring_wire.py``
       counts the cuts from the GDS and prints the Elmore bound, with
       known-answer cases in ``tests/test_ring_wire.py``: worst path 15.14
       Ω, 13.01 and 11.11 at ss, typical and ff (row
       ``stage_net_resistance``), lag 3.976, 3.126 and 2.572% (row
       ``stage_net_lag``). ``make ring-rc``: every cell on with
       resistance 12.3% below capacitance alone at ss and 15.8% at typical,
       against 22.6 and 27.9% before, so the 10% is not met; the nets that
       hold the rest were measured (the layout note) and the row stands in
       ``signoff/pending`` (``ring_rc``).
   * - 32
     - Used memory peaked at 22.0 GB of 24.1 in the review's clean clone,
       with 23 ngspice processes, and the extracted core's decks are larger.
     - serious
     - Bound the decks that run at once across CI to stay under 16 GB with
       every whole-ring deck at the extracted core's size; sample used
       memory in CI and print its peak; time-outs at least twice each
       bench's longest run.
     - In place (``doc/ci_time.rst``, memory bound). Five whole-ring slots
       shared by every bench process of the machine (``aaric/ngspice.py``,
       with tests in ``tests/test_ngspice.py``), the model bench's cell and
       divider decks one at a time beside its slot, a worst case of 14.4 GB
       with every slot at the measured 2.07 GB of an extracted whole-PLL
       deck. ``.ci/run`` samples used memory every 5 s:
       in the clean-clone run of 40a2978 it peaked at 9.96 GB, 166 s into
       the run with 8 ngspice processes, and every time-out is at least
       twice its bench's longest run there (README, CI time). The extracted
       whole-PLL deck's memory is measured; the loop does not run on the
       drawn core in CI yet.
   * - 33
     - ngspice braces a parameter's name past the 99th node of a subcircuit
       call, so the ring deck's enables tied to vdd left 170 matrix cells
       tri-stated on a floating node, and the layout note gave the cause as
       not found.
     - minor
     - The note gives the cause; a pytest checks every deck.
     - In place. ``doc/layout.rst`` (the ring deck's enables) and
       ``doc/failures/ring-deck-start.rst`` give the cause;
       ``tests/test_deck_nodes.py`` checks every deck that the project keeps
       or writes.
   * - 34
     - Small faults at the core's edges: the resistance test drew every net
       the same; the ring deck's 10 ns window needed about 950 MHz at ss;
       the SDC loaded the enables with 0.02 pF against 27 to 30 fF of drawn
       cell alone; the half-period path from ``early_held`` had no duty
       allowance.
     - minor
     - Unequal nets in both orders in the test; the stop time from
       ``ring_high``; the drawn enable load and a route in the SDC; a stated
       duty range.
     - In place. ``tests/test_ring_wire.py`` draws unequal nets in three
       orders; ``benches/ring.sp`` stops at twelve periods of 790 MHz;
       ``flow/aaric_logic.sdc`` loads the enables with the printed 35.8 fF
       plus 400 um of metal1 and times the reference for a 40 to 60% duty.
       ``make timing`` on 2026-12-26 read positive slack in every domain,
       the least 0.113 ns for ck4 setup at the slow corner (README,
       Timing).
   * - 35
     - The bandwidth and peaking rows read one fit of a 300 ps step from
       the preset start, while the loop corrects a larger share of a small
       error, so the small-signal bandwidth may sit near 4 MHz at N = 10.
     - serious
     - Measure the small-signal transfer in lock and judge the rows on it.
     - Pending (``small_signal`` in ``signoff/pending``): not built yet.
   * - 36
     - The code sweeps ran at trtol 7 and the loop's transistor decks at 1,
       so the loop's shift in place measured the time-step control more
       than the loads.
     - moderate
     - One control for both, and the converged reference and remaining
       bias in ``doc/``.
     - In place. The transistor decks set ``xtrtol=7`` and take the fit's
       row-sweep step; ``doc/loop_model.rst`` (time step) gives the
       converged reference, the bias left (0.41% low on both) and the loop
       rows before and after.
   * - 37
     - The spur rows read the last 12 of 22 periods after the step, while
       the record still settles.
     - moderate
     - Take the spur from a settled record and state the settling.
     - In place. The spur rows read the ``loop`` bench's lock deck, twelve
       periods started in lock with no step, and the bench prints the phase
       error's drift across that window beside the spur
       (``loop.spur_drift_ps``, finding 39 below).

Eighth review: before the loop moves onto the drawn core
--------------------------------------------------------

One reviewer read the change from 94776e8 to b3cdbd6 and the move that comes
next, by hand and with small scripts and no circuit simulation, and ran a
clean clone of b3cdbd6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - With PDK unset, ``xschem/xschemrc`` read no kit, xschem exited 0 and
       wrote every leaf with its devices marked IS MISSING, and the run
       failed only deep inside signoff.
     - moderate
     - PDK defaults to sky130A in the rc; the netlist rule fails on IS
       MISSING or a subcircuit with no ports; ``.ci/run`` stops when
       ``$PDK_ROOT/$PDK`` holds no SKY130 kit.
     - In place. ``tests/test_netlist_rule.py`` runs the rule with
       PDK=nokit (fails, naming ``/opt/pdk/nokit`` in its message), with PDK
       unset (netlists as with sky130A) and with a stand-in xschem that
       writes a subcircuit with no ports (fails).
   * - 39
     - The transistor run of 22 reference periods, 4 before the pump acts,
       would take about 28 minutes of CPU a corner on the drawn core, and a
       single run that also records a settled spur window about 39, over
       the 30 minutes a corner after which the specification asks for the
       two-run form; CI was estimated at about 112 minutes on 8 cores.
     - serious
     - From the settled state, a step deck and a lock deck side by side, the
       logic started in its run phase.
     - In place. ``benches/loop.py`` runs the two decks (``doc/loop_model.rst``,
       transistor decks); ``tb/run_start_tb.sv`` checks the logic's run-phase
       start; the loop rows before and after are in the loop model note and
       the README.
   * - 40
     - The pump's trim has no room for the drawn core's resistance at ss and
       N = 15: trim 15 gives 1.13 times the current that the refit table
       needs with capacitance alone.
     - serious
     - Widen the proportional gain at the top of the trim and refit once, on
       the move.
     - Pending (``layout`` in ``signoff/pending``): the move is not made.
   * - 41
     - The logic's DCO package and the twin's corner fits stood from the
       sweep of 92c3e06 and nothing compared them with a later one; against
       the present sweep the band groups' coarse step at typical was 0.14 to
       0.20 fine cells off and the twin's β at ff 2.07% off.
     - moderate
     - The dco bench compares its sweep with both at its corner and fails
       beyond stated tolerances; the files are generated again.
     - In place. ``benches/dco.py`` prints ``constants_share``, held at 1 by
       the project row ``dco_constants`` (2% on codes a step, Tmax, β and
       Kdp, 5% on β_fine, 2 codes on ``BAND_750``, 1/16 fine cell a band
       group); ``tests/test_dco_constants.py``. The runs of 74faec9
       (2026-12-27) failed it at typical (3.24) and ff (1.04), both files
       were generated again from them
       (``doc/failures/dco-constants-stale.rst``), and on c909e96 it read 0,
       0.473 and 0 at ss, typical and ff.
   * - 42
     - Extracted with resistance the ring runs 12.3% (ss) and 15.8%
       (typical) below capacitance alone, and the layout note put the rest
       in the diffusion contacts and gate poly from a listing, not a run;
       the lag row was called a bound though it stops at via1 (the stage
       nets at 1 mΩ moved the ring 5.86 ps a transition at ss, against
       5.30).
     - moderate
     - Measure a kit gate's floor and the contacts' share through the same
       extraction, word the note and the pending row from them, and name
       the lag row the drawn metal's Elmore delay above via1.
     - In place for the measurement; the 10% stays pending (``ring_rc``).
       ``make ring-floor`` (b3cdbd6, 2026-12-27): seven
       sky130_fd_sc_hd__inv_2 lose 8.3% and 10.1%. With its diffusion
       contacts at 1 mΩ a cut (Magic's extraction reduced onto signoff's
       netlist, ngspice by hand) the core loses 9.2% and 11.9%, a quarter of
       its loss against half in the kit gate, and 4.0 and 5.8 points more
       than the kit gate in all (``doc/layout.rst``). The lag's words changed
       in ``benches/ring_wire.py``, ``signoff/dco_core.toml`` and the note;
       ``signoff run signoff/dco_core.toml`` passed with the same figures.
