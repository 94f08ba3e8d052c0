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

A first guess was that the ring answers a VP pulse of a few hundred
picoseconds, which decays through the filter in about 2 ns, with less than its
static gain. A run of ``dco_core`` alone at this corner rules that out. It took
the dco bench's deck of the loop bench's fit (coarse 46, fine word 5), fed VP
from a 140 uA current pulse of 300 ps into 2928 ohm and 0.53 pF to a VMID
source, and compared the edges 25 ns later with a run without the pulse and
with one of the same charge spread over 10 ns (ngspice by hand in
``build/model_work/kdp_dyn``, 2026-12-23). The short pulse moved the ring by
0.0734 cycles for 1.31e-10 V·s of VP, a Kdp of 0.559 GHz/V, and the slow one
by 0.568 GHz/V, both close to the fit's 0.542.

So the reckoning g = Kdp·(area/error)/fDCO gives about 0.37 a cycle for both
records, and the model's 0.300 lies nearer it than the transistors' 0.229.
What takes a third of the ring's response away in the whole transistor loop is
not found yet. Left to try: the ring's gain to VP in place in ``aaric_pll``,
with the modulator dithering the fine row, and the record itself, whose first
transistor cycle corrects only 13% against 20 to 40% later.

Attempts so far: two, the agreement run above and the pulse run of dco_core,
neither of which changed the design.
