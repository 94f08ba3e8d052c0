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

This is not enough. With it the windows held their cycles, but the bench
stopped again on its band check ("band window starts at 489.1 MHz, above
475 MHz: the prior is stale"), because β grows at cold: every cell on ran at
1232.9 MHz, nearly the 1242.3 MHz of ss_125C_1v71, while every cell off lost
5%. A prior with one β for each process can't place the window at both
temperatures. The bench should instead measure a few codes first and plan its
window from them. That is not done yet, and the slow cold crossing of
``dco_core`` stays on the pending list.

The table that the bench printed before it stopped shows no row missed:
every cell off 177.8 MHz, every cell on 1240.8 MHz with the fine row, a
largest coarse step of 4.64 MHz over codes 68 to 159 (489 to 871 MHz), a fine
span of 1.80 steps at code 141 (799 MHz) and Kdp of 0.354 GHz/V there. The
codes from 475 to 489 MHz were measured only in the first run, up to code
59, with steps of about 4.5 MHz. These figures were read from the bench's
log and not judged by signoff.

Runs: ``signoff sim signoff/aaric.toml dco --corner ss_125C_1v71 --at
temp=-40`` before and after the first part of the fix.
