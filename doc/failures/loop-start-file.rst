ngspice start-up file outside signoff
=====================================

Runs of the loop code started by hand, outside signoff, gave fine rows about
2.3 MHz higher at the same coarse code than the same code run by the bench.
ngspice had no start-up file there, so ``ngbehavior=hsa`` was not set, and the
kit's models evaluate differently without it.

Fix: every ngspice run that the loop code starts gets a ``.spiceinit`` in its
folder with the settings that signoff uses, and a run by hand must point
``SPICE_USERINIT_DIR`` at signoff's start-up file as well, because the DCO
sweep takes it from there.
