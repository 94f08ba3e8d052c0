Too many ngspice decks at once in the whole sign-off run
========================================================

A clean clone of 0fee574 run alone on 8 cores of the same kind of machine
took 1 h 39 min and 615 CPU-minutes, against 59.7 minutes and 331
CPU-minutes in the clean-clone run of 75df046, with every figure equal.
signoff runs one bench run a core, and the benches started two to four decks
side by side inside each run, so up to 21 ngspice processes shared the 8
cores. A whole-PLL deck holds about 1.5 GB, and sixteen at once passed the
machine's 24 GiB: the kernel killed one.

Cause: each bench's own pool was sized as if it had the machine to itself.

Fix: the benches that run whole-PLL or whole-core decks run them one after
another: the ``loop`` bench's fits, settling, open-loop and transistor runs,
the ``dco`` bench's sweeps and the models check's trims. The logic bench
runs two cases at a time. The ``model`` bench, whose decks are behavioural
but for its cell fits and DCO sweeps, runs up to seven at a niceness of 10,
so that it takes only the cores that the others leave, and alone under the
pump fault it has them all. The README's CI time gives the run that shows
the result.
