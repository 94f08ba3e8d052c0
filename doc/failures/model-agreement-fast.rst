Model faster than the transistors at the fast corner
====================================================

In the clean-clone run of f1897b1 (``.ci/run``, 2026-12-23) the ``loop``
bench's agreement row missed at ff_n40C_1v89: after the same phase step, from
the same settled word at trim 8, the model corrected 0.300 of the phase error a
cycle and the transistor loop 0.229, a difference of 31.1% against 20%. At
tt_027C_1v80 it read 16.5% (0.236 against 0.202) and at ss_125C_1v71 0.7%.

.. list-table:: Phase error at the flop after the step, ff_n40C_1v89 (ps)
   :header-rows: 1

   * - Record
     - cycles 1 to 8
   * - transistors
     - 332, 263, 215, 185, 154, 91, 57, 37
   * - model
     - 382, 305, 205, 137, 87, 68, 43, 24

The pump is not the cause. Read from the same two records, the area of VP
above VMID in each cycle over the phase error of that cycle is 0.48 to 0.53 V
on transistors and 0.44 to 0.48 V in the model, for errors of 150 to 330 ps.
With g = Kdp·(area/error)/(N·fref), the transistors' correction of 0.229 needs
a Kdp of about 0.35 GHz/V, where the model takes the 0.546 GHz/V that the DCO
fit measured from static VP steps of ±100 mV. At typical the same reckoning
gives a shortfall of about 15%, and none at the slow corner.

The likely cause is that the ring answers a VP pulse of a few hundred
picoseconds, which decays through the filter in about 2 ns, with less than its
static gain, more so at the fast corner. The next attempt is to fit Kdp in the
model from the phase shift that a pump-shaped VP pulse gives the ring in
``dco_core``, rather than from static steps. Attempts so far: one (this run).
