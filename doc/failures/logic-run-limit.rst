Loss of lock on the locked limit cycle
======================================

The lock watch first declared lock lost after a run of 32 one-sided decisions.
In the logic bench the locked loop at the lock gain (k = 10) cycles with runs of
about 10 to 16 decisions either way: the word reaches the ring through the held
handover some four reference cycles after the integral path moves it, and the
proportional path lags the frequency error by about four more. Noise from the
modulator and a slow drift stretch single runs past 32, and the first bench run
lost lock in each drift case and in one new-N case while the divided count was
still right.

Fix: a run must reach 64 decisions, four times the limit cycle's half period,
to lose lock. A real frequency step is still seen soon: in the clean-clone run
of bf28f16 named in the README, the ``lost`` cases of the logic bench lose lock
1.28 to 1.34 us after a 4% step and lock again 7.7 to 9.0 us after it.
