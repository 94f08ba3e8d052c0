DCO bench could not measure the slow cold crossing
==================================================

At the ss process, −40 °C and 1.71 V the ``dco`` bench stopped with "1 whole
cycles in its window, 2 needed" at coarse code 59. The bench sizes each code's
window from a prior of the period equation, scaled to supply and temperature
from the named corners. The prior took the ring to be 21% faster at −40 °C
than at 125 °C, but every cell off ran at 177.6 MHz, 5% slower than the
187.0 MHz of ss_125C_1v71, so the windows were too short.

Cause: at the slow corner's 1.71 V the threshold rise at cold outweighs the
mobility gain, which the single temperature slope of the prior did not allow
for.

Fix, first part: the prior's temperature slope is given per process, and the
slope at ss is negative (−3.0e-4 a kelvin, from the run above). The nominal
corners are unchanged, because the slope only acts away from each corner's
own temperature.

This was not enough. With it the windows held their cycles, but the bench
stopped again on its band check ("band window starts at 489.1 MHz, above
475 MHz: the prior is stale"), because β grows at cold: every cell on ran at
1232.9 MHz, nearly the 1242.3 MHz of ss_125C_1v71, while every cell off lost
5%. A prior with one β for each process can't place the window at both
temperatures. The table that the bench printed before it stopped showed no
row missed (every cell off 177.8 MHz, every cell on 1240.8 MHz with the fine
row, a largest coarse step of 4.64 MHz over codes 68 to 159, a fine span of
1.80 steps at code 141 and Kdp of 0.354 GHz/V there), but signoff judged
nothing. These runs were ``signoff sim signoff/aaric.toml dco --corner
ss_125C_1v71 --at temp=-40`` before and after the first part of the fix.

Fix, second part: the bench now measures six coarse codes first (0, 48, 96,
127, 192 and 255) in two short transients side by side, sized from the prior.
It fits the period equation to them with ``fit_coarse`` and scales the fitted
curve between neighbouring measured codes so that it passes through each of
them. The band window, the fine-row code and the dwell of every code of the
main sweep are planned from that curve. In the code sweep the prior now only
sizes the first sweep. Codes of the first sweep outside the window are not run
again, except every cell on. The planning stops with a plain message when the
curve can't reach 475 or 790 MHz, and the band check after the sweep still
fails the bench when the measured window misses either end.

In the runs recorded in "Crossings of the operating range", the planned
curve was within 1% of every measured code of the window, against 1.3 to
2.9% for the fitted period equation alone, and the window's 4% margin covers
that. At typical every cell off read the same as in the CI run of bf28f16,
and the fine row moved to the code nearest 750 MHz.

Result at the slow cold crossing (schematic), from ``signoff sim
signoff/aaric.toml dco --corner ss_125C_1v71 --at temp=-40`` on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - every cell off (MHz)
     - ≤ 475
     - 177.82
   * - every cell on (MHz)
     - ≥ 790
     - 1240.79
   * - fine span over the largest coarse step
     - ≥ 1.5
     - 1.816
   * - largest coarse step (MHz)
     - ≤ 10
     - 4.664
   * - Kdp at code 129 (GHz/V)
     - 0.3 to 0.6 (typical only)
     - 0.358
   * - power at code 129 (mW)
     - ≤ 10 (typical only)
     - 6.47

The planned window was codes 60 to 147, measured at 454.0 and 822.8 MHz, and
the fine row was placed at code 129 (749.3 MHz), which is also the code
nearest 750 MHz. signoff judged all six rows met. The first sweep took 66 s
and the whole bench 585 s.
