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

Attempt 1: the pump and the ring's gain
---------------------------------------

The pump is not the cause. Read from the same two records, the area of VP
above VMID in each cycle over the phase error of that cycle is 0.48 to 0.53 V
on transistors and 0.44 to 0.48 V in the model, for errors of 150 to 330 ps.
With g = Kdp·(area/error)/(N·fref), the transistors' correction of 0.229 needs
a Kdp of about 0.35 GHz/V, where the model takes the 0.546 GHz/V that the DCO
fit measured from static VP steps of ±100 mV. At typical the same reckoning
gives a shortfall of about 15%, and none at the slow corner.

Attempt 2: the ring's answer to a short VP pulse
------------------------------------------------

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

Attempt 3: the state at the step (cause found)
----------------------------------------------

The ring's frequency in each divided period of the transistor record, less
Kdp times the mean VP above VMID in that period, read 748.2 to 748.5 MHz for
the first five periods and 749.6 to 750.2 MHz after (by hand, from the run's
``closed_loop.txt``, 2026-12-23). The ring ran 0.8 LSB slow while the pump was
already correcting, which added about 50 ps of lag a cycle. Two runs of the
same deck, probed by hand, showed why:

- The transistor deck held the pump's enable on from the operating point,
  while the logic's manual start raises ``cp_en`` after its fourth reference
  edge and lets the modulator take the preset word on the fifth. So the
  transistor pump acted on four edges more than the model's, with the ring at
  the preset's integer part (3 for the word 3.80) and the integral path off.
- The record and its start error were taken from the first reference edge,
  and the model was started from that error at its own first pump edge.

So the two loops were not on the same step from the same state, and the
transistors' first cycles read as a weak correction. The open-loop run that
places the reference ran at another integer still (4 at this corner, 5 for the
word 3.71 at ss, 7 for 5.83 at tt), so even the planned step was off.

Fix, in the loop bench (``aaric/loop.py``, ``benches/loop.py``): the
transistor pump's enable is the logic's ``cp_en``, as in the product; the
ring starts at the open-loop run's integer until the modulator takes the word
(``START_WHOLE`` of ``model/cosim_top.sv``), so the closed run's divided edges
follow the open-loop run's, which now lasts to 108 ns; the reference is placed
so that the fifth reference edge leads its divided edge by the step; and both
records start at that edge. No circuit changed.

A first run with only the records moved to the fifth edge (ff, by
``signoff sim``, 2026-12-23) read 11.0% (transistors 0.327, model 0.295), but
its step at that edge was 188 ps, under the ``lock_start`` row's 300 ps,
because the transistor pump had corrected it for four cycles. A second, with
the ring also started at the open-loop integer but the pump still held on,
failed: the pump took the error from 389 to 43 ps before the fifth edge, and
the fit from there found no decay (g = -0.070). Both runs had the same cause
as the original figures, and the pump's enable from the logic mended it.

With the whole fix (``signoff sim`` of the loop bench at the three corners,
2026-12-23), the records start on the same footing, and the transistor loop
now corrects faster than the model: 0.387 against 0.286 a cycle at ff
(35.4%), 0.355 against 0.238 at tt (48.9%) and 0.264 against 0.189 at ss
(39.7%). In those runs the pump's part of the fourth edge's pulse took 69 to
76 ps off the step before the fifth edge, so the fifth edge read 292 to 296
ps; the reference is now placed 75 ps further ahead (``EARLY_PULSE``) to keep
the ``lock_start`` row's 300 ps. Skipping the first cycle after the step, in
which the modulator takes the word in both loops, leaves 10% at ff and 34% and
31% at tt and ss, so the first cycle is not the cause.

What remains is the pump at small errors. At tt, the transistors' VP area a
cycle over the error of that cycle rises from 0.46 V at 290 ps to 0.74 V at
31 ps and 0.86 V at 19 ps, while the model's falls from 0.43 to 0.29 V; the
ring answers both at its static Kdp, within the modulator's dither (by hand,
from the runs' ``closed_loop.txt`` and ``settle.txt``). The block fit's
charges at trim 8 (27.5 fC at 192 ps, 50.9 fC at 392 ps, -14.9 fC at -108 ps,
-38.2 fC at -308 ps) extrapolate to +5.1 fC at zero skew from the late side
and -2.2 fC from the early side: the transistor pump gives a few femtocoulombs
more in the direction of the error than its slope: a jump across zero, or a
steeper slope between -108 and 192 ps (0.141 fC/ps against 0.117 outside;
four skews can't tell the two apart), that the linear ``pump_model`` leaves
out. Near lock either acts as extra
proportional gain, and the correction fit runs down to four times the noise,
about 12 ps. The model's pump needs that shape, fitted from skews of tens of
picoseconds, before this row can be met.

In the clean-clone run of 3827039 (``.ci/run``, 2026-12-23), with the
reference placed 75 ps further ahead, the fifth edge read 349 to 359 ps, and
the row read 33.1% at ss (transistors 0.252, model 0.190), 23.5% at tt (0.311
against 0.252) and 25.7% at ff (0.376 against 0.299); the larger step gives
the fit more cycles above 100 ps, where the two pumps' VP areas lie closest.

Attempts: three, the agreement run of f1897b1, the pulse run of dco_core, and
the state fix with its runs above. The row stays in ``signoff/pending`` with
the clean-clone run's figures.

In the clean-clone run of 5f65515 (2026-12-23), after the modulator was
rebuilt to meet its timing at fout/4, the row read 33.3% at ss (transistors
0.249, model 0.187), 36.3% at tt (0.311 against 0.228) and 40.9% at ff (0.352
against 0.249). The transistor figures moved little and the model's fell. The
model's records started at 353, 343 and 296 ps, the last after its rerun from
the transistor run's 349 ps. No attempt was made on the
row in that change, and the run of 3827039 keeps its best figures.

Attempt 4: the pump near zero skew, and one window for both fits
----------------------------------------------------------------

The block fit now runs a slice of the transistor PFD and pump at trim 8 with
six more skews within about 60 ps of zero (``aaric/blocks.py``). A line on
each side from the far skews, and a tanh between them, give the cell's
offsets and its charge at zero skew: +5.10, −2.18 and +1.28 fC at tt, +5.66,
−2.61 and +1.18 at ss, and +5.29, −1.40 and +1.65 at ff, with transitions 50,
59 and 45 ps wide (block fits by hand at the three corners, 2026-12-23). The
behavioural PFD then takes three times per corner, solved from runs of the
model slice: the early side's release after the late one (``tearly_up``,
``tearly_dn``), which sets the two offsets, and UPB's release
(``trelease_up``), which sets the charge of two pulses released together.
With the offsets alone the model's charge at zero skew came out 3.2 fC at tt
and 6.0 fC at ss, because its transition is a ramp from −``tearly_up`` to
``tearly_dn``, centred well off zero. With all three the model meets the
cell's three charges within 0.1 fC at every corner. Its ramp stays 20 to 32
ps wide, since the offsets set it.

A first try at those solves, with the model's decks at the pump deck's
100 ps time step, gave offsets that moved by up to 1.8 fC between decks of
the same settings, because the PFD model's bridges fire on the next time
point. The model decks run at 5 ps.

The agreement fit was also biased (review row 17): the transistor record's
offset came from its last six cycles, which have not settled after 18. Both
records are now fitted over one window of error with the transistor offset
fitted free (``fit_common`` of ``aaric/response.py``). On the two records of
a run of the loop bench at tt before this attempt (``signoff sim``,
2026-12-23, which read 36.3% as the clean-clone run of 5f65515 did), that
alone reads 26.8%.

With both (``signoff sim signoff/aaric.toml loop`` at the three corners,
2026-12-23) the row read 9.2% at ss (transistors 0.230, model 0.211), 9.0% at
tt (0.284 against 0.261) and 20.4% at ff (0.335 against 0.278). Every other
loop row held: 10, 10 and 11 locked cycles, starts of 359.4, 349.4 and 349.3
ps, static error −9.9, −1.8 and 8.1 ps, spur −45.5, −47.7 and −45.4 dBc, and
8.581 mW.

At N = 10 and typical, run once outside CI (``signoff sim
signoff/aaric.toml loop --corner tt_027C_1v80 --at ndiv=10``, 2026-12-23),
the row read 83.3%: the transistor loop took the step from 304 to 140 and 36
ps in two cycles (0.615 a cycle over cycles 1 to 3) while the model went from
312 to 212 and 142 (0.336). Its other rows held there too (12 locked cycles,
start 303.5 ps, static error −9.4 ps, spur −45.7 dBc). The transistor loop's
correction at N = 10 is twice its correction at N = 15 with the same trim,
where the model's rises by a sixth, so the model's loop gain at N = 10 is the
next cause to take apart. The bandwidth row is judged on the model at N = 10
as at 15, so this matters for the row as much as the agreement does.

The clean-clone run of 125c897 (``.ci/run``, 2026-12-24) read the same three
figures, 9.2, 9.0 and 20.4%, from the same records.

Attempt 5: the model's own start (met)
--------------------------------------

In the run of 125c897 the model's phase step at ff first started at 316 ps,
33 ps short of the transistor run's 349 ps, so the loop bench ran it again
from that start. The step aimed its offset with whole runs of 1.6 us: a run
that missed 300 ps by more than 15 ps ran once more with the offset corrected
by the miss, and the second run was kept whatever its start. The first pump
cycle of the model does not move one for one with the offset, so the second
run often missed too (the model bench's steps started at 256 to 278 ps in that
run), and the record that the agreement fit read had not started where it was
aimed.

The step now takes its offset from short probe runs, stopped one reference
period after the first pump edge (110 ns), at most two of them, and then runs
whole once from the last offset (``phase_step`` of ``aaric/model.py``). In
``signoff sim`` of the loop bench at the three corners (2026-12-24) the
model's steps started at 355.1, 363.4 and 355.7 ps against the transistor
runs' 359.4, 349.4 and 349.3 ps, within 15 ps at every corner, so no step ran
twice, and the row read 9.2% at ss (transistors 0.230, model 0.211), 14.5% at
tt (0.306 against 0.267) and 6.0% at ff (0.343 against 0.324). The clean-clone
run of bbdacf5 (``.ci/run``, 2026-12-24) read the same figures from the same
records, and the row is met at every corner. The transistor records are the
same as in the run of 125c897. The fitted transistor corrections differ
because the common window starts at the smaller of the two starts.

The model bench's own steps moved with the probes too: after trim they read
0.241 to 0.277 a cycle, against 0.232 to 0.269, and the bandwidth 2.529 to
2.841 MHz against 2.441 to 2.829, from starts of 290 to 297 ps.

Left open: at N = 10, outside CI, the probes did not change the figure at
typical. ``signoff sim signoff/aaric.toml loop --corner tt_027C_1v80 --at
ndiv=10`` (2026-12-24) read 82.6%, the transistor loop correcting 0.615 a
cycle over cycles 1 to 3 and the model 0.337 over cycles 0 to 4, with 12
locked cycles, a start of 303.5 ps, static error −9.4 ps and spur −45.7 dBc,
so the model's loop gain at N = 10 is still the next cause. At ff and N = 10
(``signoff sim``, 2026-12-24) the loop bench failed, because only two cycles
of the transistor record, which started at 288 ps, lay in the common window
of 44 to 245 ps. The transistor loop corrects faster at N = 10 than at 15 with
the same trim, and its start there lies under the ``lock_start`` row's 300 ps,
which is judged at N = 15 alone.

Attempts: five. The row is met at the three corners.

At the table's trim and at N = 10
---------------------------------

The loop now runs at the trim that the table gives the band of its run, as
the chip does, where it ran at trim 8 (review row 27). ``signoff sim
signoff/aaric.toml loop`` at the three corners and N = 15, and at typical and
N = 10 (2026-12-25), met every row: the agreement read 1.9% at ss_125C_1v71
(trim 10), 9.2% at typical (trim 7) and 15.5% at ff_n40C_1v89 (trim 6), and
6.6% at typical and N = 10 (trim 6; transistors 0.2856 a cycle, model 0.2679),
where it read 82.6% before the transistor ring held the integer of the word.

At ff_n40C_1v89 and N = 10, outside CI (``signoff sim signoff/aaric.toml loop
--corner ff_n40C_1v89 --at ndiv=10``, 2026-12-25, trim 4 of the table before
it was regenerated), the transistor record started at 372.9 ps, five of its
cycles lay in the common window of 350.8 to 86.9 ps, and the fit read 29.2%:
the transistors corrected 0.2386 a cycle over cycles 1 to 5 and the model
0.1847. Its other figures were 5 locked cycles, static error −3.9 ps, spur
−36.7 dBc and 6.62 mW. Its settling run counted no locked cycle: the error
stayed within 27 ps over its last 50 cycles, but its steps from cycle to cycle
reached 28.9 ps against the count's 25 ps.

The same run at trim 8, which the present table (``32'haaaa_8768``) gives
that band (coarse code 16, band group 0), read 12.6%: the record started at
329.1 ps, three of its cycles lay in the common window of 324.0 to 71.6 ps,
the transistors corrected 0.3071 a cycle over cycles 1 to 3 and the model
0.2727 over cycles 0 to 3. Its other figures were 5 locked cycles, static
error 1.8 ps, spur −35.5 dBc and 6.745 mW, and its settling run again counted
no locked cycle. The cycles in the window are few because the record falls
in four cycles from 324 ps to below 71.6 ps, four times the larger of the two
records' noise (17.9 ps), where the common window ends; the fit takes the
cycles that lie in it and prints how many. At ss_125C_1v71 and N = 10, trim 7
(the same command at that corner, 2026-12-25), it read 18.7%: the transistors
corrected 0.2760 a cycle over cycles 1 to 6 and the model 0.2325 over cycles 0
to 6, with 9 locked cycles, static error −27.9 ps and spur −46.4 dBc. No row
holds either point in CI.
