DCO constants of the logic behind the sweep
===========================================

The first runs of the ``dco`` bench with its comparison of the committed
constants (``signoff sim signoff/aaric.toml dco`` at each corner, on
74faec9, 2026-12-27) failed the row ``dco_constants`` at typical and at
ff_n40C_1v89:

- At typical the coarse step of every band group read 4.220 to 4.238 fine
  cells against the package's 4.375 and 4.4375, 2.3 to 3.2 times the
  tolerance of 1/16. BAND_750 read 83 against 82 and the codes a step 44.33
  against 44.06, both inside their tolerances.
- At ff_n40C_1v89 the twin's β read 2.07% high (0.107041 measured against
  0.109307), over its 2%.
- At ss_125C_1v71 every constant held, the worst β at 0.87%.

Cause: both files were generated from the sweep of 92c3e06, and nothing
compared them with a later sweep. The DCO's cells and ``dco_core`` are
unchanged since then, but the sweep has changed. f1897b1 plans its dwell times and
its two runs from a first sweep of six codes instead of the corner's prior,
3827039 took its step from 100 a cycle of 850 MHz (11.8 ps) to 50, and
52a0117 to 50 a cycle of 750 MHz (26.67 ps). The fine row moves most with the
step (the loop model note, Time step), and β_fine of the fits moved from
0.02495 to 0.02555 at typical, 0.02374 to 0.02189 at ss_125C_1v71 and
0.02689 to 0.02258 at ff_n40C_1v89. No sweep was run again with the old plan
or step, so the share of each change is not measured.

Fix: ``make dco-params`` regenerated ``rtl/aaric_dco_pkg.sv`` and
``tests/cases/logic/dco_corners.csv`` from those three runs. Every constant
then lies within 0.47 of its tolerance, the least margin being band group 0's
step, whose 4.4-bit value rounds 4.220 fine cells to 4.25. The ``dco`` bench
holds the constants to its own sweep at every corner from now on, so a change
of the ring, the deck or its time step fails the row until the constants are
generated again.
