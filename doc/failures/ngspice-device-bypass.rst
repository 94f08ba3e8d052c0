ngspice's device bypass bent the pump's charge
==============================================

Symptom
-------

With ``options = "bypass=1"`` in ``[spice]`` of ``signoff/aaric.toml``, the
benches' ngspice time fell by 11 to 20% in runs by hand at typical
(2026-12-24). In the clean-clone run of c1cbbb5 the model bench then failed at
ff_n40C_1v89 with "pump: charge does not rise with skew (UP -7.26e-05 A, DN
8.48e-05 A)": the pump's fitted UP slope came out negative, so every model row
at that corner had no figure and the run ended in SIGNOFF FAIL.

Cause
-----

Device bypass lets ngspice skip re-evaluating a device whose terminal
voltages moved less than its tolerances. The pump's charge a cycle is the
small difference of two currents over a few hundred picoseconds, so skipped
evaluations can leave errors of the size of that charge; that is the likely
cause, but the run folder was not kept and the deck was not taken apart, so
it is not shown.

Fix
---

The bypass is not used: ``[spice]`` sets no options, and the time it saved
is not counted in the README's CI table. The clean-clone run of fe905a3
fitted the pump at every corner (at trim 8, UP and DN slopes of 117.0 and
116.9 uA at typical and 146.7 and 145.7 uA at ff_n40C_1v89).
