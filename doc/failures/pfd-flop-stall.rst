Sense amplifier stalled by a moving input
=========================================

The first sampling flop was a plain StrongARM latch. Near balance DIV is still
rising when REF starts the evaluation. One side began to win, then its input
transistor turned off as the data crossed, and with 0.77 V thresholds the
cross-coupled pair could not finish. At tt_027C_1v80 with the inputs 0.4 ps
apart, the outputs hung at 1.5 V and 0.8 V, and EARLY followed REF only after
630 to 700 ps, through a half-resolved output latch.

Fix: an always-on NMOS bridges the drains of the input pair, as in the
improved sense-amplifier flip-flop (Nikolić et al., "Improved sense-amplifier-
based flip-flop: design and measurements", IEEE Journal of Solid-State
Circuits, 2000). The losing side still discharges through it. At 1 ps from
balance the flop now resolves 300 to 600 ps after REF at the three corners
(flop_resolve_ps of ``signoff sim signoff/aaric.toml offset``). The latch also
sampled 60 ps late at first, so DIV passes two more inverters before the input
pair, and the clock inverter is weak enough to put the flip point on the PFD
zero.
