Loop model
==========

The loop model is an ngspice deck in which every block but the logic is
behavioural and fitted at the corner of the run, and the whole logic
(``aaric_logic``) runs in d_cosim. The ``model`` bench (``benches/model.py``)
fits the blocks once at its corner, runs the model at N = 10 and at N = 15,
and prints the bandwidth, peaking and lock time of each ratio, and the jitter
estimate at N = 15. Every figure it prints comes from the model.

Blocks
------

Each run fits its own blocks on transistors, through the corner's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, because benches share no results.
The ``loop`` bench makes the same fits for its own copy of the phase step.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Block
     - Model
     - Fitted from
   * - DCO
     - ``model/dco.va``: the period equation T = Tmax(1 − δ[X,Y]) per stage,
       phase integrated on a node, proportional gain Kdp on VP − VMID
     - short code sweeps of ``dco_core``: six codes over the range and three
       about each target (the codes below 600 MHz in a transient of their
       own, at 50 steps a cycle of its fastest code), then fine codes 0, 5
       and 10 and VP steps of ±100 mV at the code chosen for each target, at
       50 steps a cycle of the row's fastest code, the step that the
       transistor decks take (Time step, below): Tmax, β, Q, β_fine, Kdp
   * - divider
     - the DCO's phase over N, delayed by a lossless line matched to the
       model's 100 Ω output
     - the delay from the ring tap through the buffer and divider at
       N × 50 MHz, for each N
   * - pump and filter
     - ``pump_model``: a base current and one weight a trim bit, up and down,
       into the resistor to VMID
     - the charge a cycle of the transistor pump, driven by the transistor
       PFD, against skew at trims 0, 1, 2, 4, 8 and 15, and the resistance
       with a current forced into VP. The ``loop`` bench, whose model runs at
       the table's trim for its band alone, takes that trim's currents from
       the near-zero slice below and gives every trim the same
   * - sampling flop
     - ``bbpd_model`` with its flip skew
     - a search of DIV lags on the transistor flop with the detector's own
       input drivers
   * - PFD near zero skew
     - ``pfd_model``: the early side released ``tearly_up`` or ``tearly_dn``
       after the late one, and UPB released ``trelease_up`` after a late REF
     - a slice of the transistor PFD and pump with six more skews within
       about 60 ps of zero, at the trim that each run of the loop model
       takes: in the ``model`` bench at the table's trim for each ratio's
       band, once the DCO sweep has given the bands, and in the ``loop``
       bench at the run's trim. A line on each side and the tanh transition
       between them give the two offsets and the charge at zero skew, and the
       three times are solved so that ``pfd_model`` with the fitted
       ``pump_model`` meets all three, so a ratio whose band takes another
       trim runs its own setting
   * - PFD's other timings, and bias
     - ``pfd_model`` and ``bias_model`` with their typical timings
     - not fitted at the corner; the ``models_check`` rows hold them to the
       cells at typical, with ``pfd_model``, ``pump_model`` and
       ``bbpd_model`` fitted there as the loop model's are

The divider's delay moves the divided edge but not the loop's correction, yet
leaving it out changed the fitted correction at typical from 0.25 to 0.31 a
cycle in a trial run, because the pump pulse then speeds up the very edge that
ends it. A first form that took the delay off the phase at the present
frequency was dropped: the frequency jumps with every pump pulse, so it moved
the edge during a pulse by Kdp·Icp·R times the delay, about 180 ps at typical
by that reckoning.

Runs
----

Four runs follow the fits, side by side: a cold start and a phase step at
each ratio. The model's DCO makes DIV and fout/4 from its phase and no
waveform at fout, and its ring edges, where a figure needs them, are the
phase's whole cycles. The cold start and the ``loop`` bench's settling run
take 50 steps a cycle of fout/4 at the flow's ck4 clock of 250 MHz (80 ps),
which bounds the ring's peak in acquisition. The phase step keeps 50 steps a
DCO cycle at the target, because the behavioural PFD and flop see DIV through
bridges that fire on the first time point past their threshold: with one
block fit at typical and N = 15 (by hand, 2026-12-24) its correction read
0.227 a cycle at 80 ps, against 0.246 at 40 ps, and 0.249 and 0.259 at 27 ps
with and without the waveform at fout.

- **Cold start.** The logic starts from reset with its own reset values (bias
  settle of 16 cycles, band search, trim table) and the run stops at the lock
  flag, with a limit of 25 us of simulated time. ``lock_time_us`` is the time
  from reset release to the flag.
- **Phase step.** The logic starts in manual mode at the lock gain, from the
  band and word that the fit puts at N × 50 MHz, at the trim that the table
  gives that band, aiming the divided edge 300 ps behind the reference edge at
  which the pump first acts. The first pump cycle lands some tens of
  picoseconds off the offset asked for, so up to two short runs, stopped one
  reference period after that edge, correct the offset by their miss until
  one lands within 15 ps, and the step then runs once from that offset. The
  record starts from the error measured at that edge. Before the short runs,
  the step ran whole twice and kept the second run whatever its start, which
  left the model's starts at 254 to 277 ps in the clean-clone runs of f1897b1,
  3827039 and 125c897. The decay of the phase error gives
  the correction g a cycle (``aaric/response.py``, fitted on the cycles above
  four times the settled noise), and the settled cycles give the rms error at
  the flop.

Bandwidth and peaking come from the loop sampled at the reference,
H(z) = L/(1 + L) with L = g/(z − 1) + ki·z/(z − 1)², where ki is the integral
path's gain at k = 10 with the bang-bang decision linearised by the settled
rms error (slope √(2/π)/σ). The σ is read from the interpolated edges, and not
from the bridges' decisions, so it leaves out the time step's own jitter and
errs towards a higher ki and more peaking.

Transistor decks
----------------

The ``loop`` bench checks the model against the whole loop on transistors.
It fits the DCO at its ratio, runs the settling run (behavioural oscillator
and divider, the detector on transistors, from the preset codes with a
400 ps error) beside an open-loop run of the PLL on transistors, and then
runs two transistor decks side by side from the settled state:

- The **step deck** places the divided edge 370 ps behind the first
  reference edge and records twelve reference edges from it. It gives
  ``loop.start_error_ps`` and the correction a cycle that the agreement
  compares with the model's, and prints its own locked cycles at its end
  (``loop.step_locked_cycles``) as a figure that no row holds.
- The **lock deck** places the divided edge at the settling run's static
  error and records thirteen edges, twelve periods. It gives
  ``loop.locked_cycles``, ``loop.static_error_ps`` (its last ten edges),
  ``loop.spur_dbc`` and ``loop.power_mw`` over its twelve periods, and
  prints the window's settling beside the spur: the phase error's drift
  across the window by a straight line through its errors
  (``loop.spur_drift_ps``).

Both decks start from the settled word in place, with the ring on the
open-loop run's integer until the modulator carries the word, and with the
logic already in its run phase. The logic's reset is released at 0.3 ns, and
from 0.5 ns a burst of fourteen 100 ps clock cycles in ``cosim_top``
(``model/cosim_top.sv``) takes it through its reset synchronizers, its
sequencer and the handover of the preset word: the pump is enabled 0.6 ns
into the burst and the modulator's enables reach the ring 1.05 ns into it.
From then on the logic takes its clocks from the pins, so the pump acts in
full on the first reference edge at the pins and no period passes before it.
``tb/run_start_tb.sv`` checks the burst against a manual start from the
pins in Icarus. The PFD pairs the first reference edge with the first
divided edge of the run, so the reference is placed against the first
divided edge of the open-loop run, shifted by the word's offset from the
open-loop run's integer once the modulator carries it. Should that edge come
less than 3 ns after the burst starts, a reference edge one period earlier
is paired with it while the pump is still off, and the burst waits for that
edge's high phase to end.

The model's step in the ``loop`` bench starts the same way, in its run phase,
from the settled word at the same trim, and runs beside the transistor
decks; the ``model`` bench's own step keeps the manual start of the
bandwidth rows. ``loop.agreement_pct`` is the difference of the two fitted
corrections over the smaller. The two are fitted over one window of error
(``fit_common`` of ``aaric/response.py``), from the smaller of the two
starts down to four times the larger of the two noises, both measured above
each record's settled offset. The model's offset is the mean of its last 20
cycles. The step deck ends long before it settles, so its offset is held at
the settled error that both transistor decks give, fitted together with one
decay and one offset (``settled_offset``): a free offset over twelve cycles
leans towards the decay's tail and read the correction 8% slow at typical
(``doc/failures/loop-step-deck-offset.rst``). The model runs again on the
step deck's own start should the two starts lie more than 15 ps apart.

The settling run stays the proof of acquisition from the preset error
(``settle_corners``). The specification allows ten reference cycles on
transistors started in lock, beside the settling run, where the whole run
would take over 30 minutes a corner, and on the drawn core it would
(design review, finding 39).

Before and after the two decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop rows of the clean-clone runs of 60405db (2026-12-26), with the
single transistor run of 22 periods, and of c0d3a39 (2026-12-27), with the
two decks. The settling run is the same in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, N = 15, before / after
     - tt, N = 15
     - ff, N = 15
     - tt, N = 10
   * - settling run, locked cycles
     - 113 / 113
     - 91 / 91
     - 63 / 63
     - 57 / 57
   * - locked cycles (lock deck)
     - 10 / 10
     - 11 / 11
     - 10 / 11
     - 10 / 11
   * - start error (ps, step deck)
     - 355.4 / 372.6
     - 392.1 / 374.6
     - 378.8 / 361.3
     - 365.6 / 365.6
   * - static error (ps, lock deck)
     - −6.5 / −13.6
     - 19.3 / 5.0
     - 4.7 / −3.8
     - −18.0 / −17.1
   * - settled error of both decks (ps), printed
     - – / −25.0
     - – / 5.3
     - – / −6.2
     - – / −24.3
   * - worst spur (dBc, lock deck)
     - −43.4 / −54.8
     - −43.5 / −49.5
     - −39.0 / −38.0
     - −41.5 / −48.0
   * - drift across the spur window (ps), printed
     - – / −30.2
     - – / +9.1
     - – / −8.3
     - – / −8.8
   * - power (mW, lock deck)
     - 
     - 8.568 / 8.564
     - 
     - 
   * - transistors' correction a cycle (step deck)
     - 0.234 / 0.250
     - 0.219 / 0.250
     - 0.269 / 0.303
     - 0.283 / 0.327
   * - model's correction a cycle
     - 0.242 / 0.248
     - 0.209 / 0.258
     - 0.232 / 0.287
     - 0.261 / 0.315
   * - agreement (%)
     - 3.5 / 0.5
     - 4.7 / 3.0
     - 16.2 / 5.4
     - 8.4 / 3.8
   * - ngspice time a reference period (s), after
     - 25.6, 26.7
     - 28.3, 27.1
     - 34.7, 34.0
     - 22.8, 22.3
   * - ``cpu_s``, after
     - 1183
     - 1229
     - 1402
     - 1045

The N = 10 start error before is that of ``signoff sim`` on 9b0f974
(2026-12-26, this note's time step), since the run of 60405db gave none at
N = 10. Before, the bench's four runs took 79.8 CPU-minutes and the longest
1580 s; after, 81.0 CPU-minutes and 1236 s (README, CI time), because the
two decks of 12 and 13 edges hold about the periods of the single run's 22
and run side by side, and the model's fits and step run beside them.

Both corrections rose, the transistors' by 7 to 16% and the model's by 3 to
23%. Both records now start with the ring on the dithered word and the pump
on from the first edge, where before the ring held an integer code until the
modulator took the word after the pump's first edge, and the transistor
record's offset is now held where it was fitted free. We did not take apart
how much of the rise each change gives. The static error of the single
run was the mean of its last ten periods while the step still settled; the
lock deck's is read in lock, though at ss_125C_1v71 the lock deck, started
at the settling run's 6.2 ps, was still falling towards the loop's own
settled error across its window. The spur no longer carries the step's
decay and read lower everywhere but at ff_n40C_1v89, where the lock deck's
error alternates by about 10 ps cycle to cycle (25 MHz).

Trim table
----------

The pump trim of each band group is the reset value of the table in
``rtl/aaric_trim_pkg.sv``, generated by ``aaric/trims.py`` (``make trims``)
from the model bench's phase-step fits at the three corners and N = 10 and 15.
Each run writes the band, trim, g and the pump current of every trim of each
ratio to ``loop_fit_n10.csv`` and ``loop_fit_n15.csv``. The script scales g
with the pump current and picks for each group the trim whose worst g over
the runs in it is nearest 0.25. A group that no run falls in takes the runs of
its nearest groups.

The table in the project, trims 8, 6, 7, 8, 10, 10, 10 and 10 for groups 0
to 7, came from ``signoff sim signoff/aaric.toml model`` on the schematic
(2026-12-25), after the PFD model's three times came to be fitted at each
run's own trim. ``make trims`` on the table that stood before (6, 6, 7, 8,
10, 10, 10, 10) left every group but group 0: the model at ff_n40C_1v89 and
N = 10 corrected 0.170 of the error a cycle at trim 6 and the script gave the
group trim 10. At trim 10 the same run corrected 0.313, and the script, on
that run with the others, gave 8; at trim 8 it corrected 0.241 and the script
kept 8, so on the runs below every band's table trim is the one that it ran
at. The runs at ss_125C_1v71 and typical held the former table, whose group
0 none of their bands reaches. At ff_n40C_1v89 and N = 10 each fit took 4
cycles, with a settled rms of 14.0, 17.5 and 15.1 ps at trims 6, 10 and 8:
one fine code there, 2.165 MHz on a 500 MHz ring held for an 8 ns fout/4
cycle, moves the phase by about 35 ps, and the fit keeps only the cycles that
stay above four times that rms.

.. list-table::
   :header-rows: 1

   * - Corner, N
     - band (group)
     - trim run, g
     - trim chosen, g predicted
   * - tt_027C_1v80, 15
     - 81 (2)
     - 7, 0.228
     - 7, 0.228
   * - tt_027C_1v80, 10
     - 39 (1)
     - 6, 0.278
     - 6, 0.278
   * - ss_125C_1v71, 15
     - 131 (4)
     - 10, 0.258
     - 10, 0.258
   * - ss_125C_1v71, 10
     - 72 (2)
     - 7, 0.258
     - 7, 0.258
   * - ff_n40C_1v89, 15
     - 46 (1)
     - 6, 0.233
     - 6, 0.233
   * - ff_n40C_1v89, 10
     - 16 (0)
     - 8, 0.241
     - 8, 0.241

The figures after trim, which the rows judge, are in the README's results
table with the run that made them.


Runs at the operating points
----------------------------

The notes below go with the figures of the clean-clone runs of 89aa5ee and
ba9fe34 (2026-12-25), which read every row the same; the README's results
table gives them.

At ff_n40C_1v89 and N = 10 the bandwidth read 2.625 MHz in the run of a07a998
(a clean clone run by hand, ``doc/ci_time.rst``), 1.947 at trim 4 in the run
of fe905a3, 2.188 in the run of 75df046 at trim 6, and 2.392 in the run of
89aa5ee at trim 8, the present table's trim for that band, with the PFD fitted
at trim 8; the step there corrected 0.241 a cycle. The DCO fit there picks coarse code 16, whose fine row runs 492.09 to 512.95
MHz, since the coarse codes of both ratios are swept together; the preset word
is about 3.8. Until the modulator takes the word, 4.5 fout/4 cycles (36 ns)
after it is launched at N = 10, the ring holds the word's integer, here 0.8 of
a fine code (1.7 MHz) slow, as the transistor ring in the loop bench does
(finding 22 of the design review).

Before the two transistor decks, the agreement row compared the model with
one transistor run of 22 reference periods on the same step, both recorded
from the fifth reference edge, the first on which the pump acts in full once
the logic's manual start has enabled it, and fitted both records over one
window of error with the transistor record's offset fitted free over its 18
cycles. Until the modulator takes the word, the transistor ring holds the
integer of the word in place, with the reference placed against divided edges
carried from the open-loop run (``doc/failures/loop-start-integer.rst``). The
model's step takes its offset from short probe runs to its first pump cycle,
and the row was met at the three corners at N = 15 in those runs: the
transistor loop corrects 0.230, 0.225 and 0.257 of the error a cycle at ss, tt
and ff, and the model 0.238, 0.208 and 0.222 (3.6, 8.2 and 15.7%). At typical
and N = 10, in CI, it read 6.6% (transistors 0.300, model 0.282), where it
read 82.6% (``signoff sim``, 2026-12-24) before the transistor ring held the
integer of the word in place, and the locked cycles read 11; in the four
clean-clone runs before those they read 2, because the settled error steps by
up to about 25 ps from cycle to cycle at N = 10, at the count's own 25 ps
(``doc/failures/loop-lock-count-n10.rst``). At ff and N = 10, run outside CI at the former
table's trim 4 (``signoff sim signoff/aaric.toml loop --corner ff_n40C_1v89
--at ndiv=10``, 2026-12-25), five cycles of the transistor record lay in the
common window and the row read 29.2% (transistors 0.239, model 0.185), against
the 20% of the rows; at the present table's trim 8 for that band it read 12.6%
(transistors 0.307 over three cycles, model 0.273), with 5 locked cycles
(the same command, 2026-12-25), and at ss_125C_1v71 and N = 10, trim 7, 18.7%
(transistors 0.276, model 0.233), with 9. Those points are not in CI (``loop_n10`` in
``signoff/pending``).
``doc/failures/model-agreement-fast.rst`` gives the attempts.

Time step
---------

The fit's code sweeps and the loop bench's transistor decks read the same
ring, and the open-loop run sets the preset word from the difference between
them, so they run under one time-step control: the trapezoidal rule at trtol
7 and one time step. The fit's row sweep steps at 50 a cycle of its fastest
code, and the open-loop run and the closed run take that same step (26.47 ps
at typical and N = 15, 50.4 steps a cycle of 750 MHz). ngspice lowers trtol
to 1 in any deck that holds an XSPICE device unless the control block sets
``xtrtol``, so the transistor decks, which hold the logic in d_cosim and its
bridges, set ``xtrtol=7``, the default at which the sweeps run. The ``dco``
bench's sweep, from which the logic's DCO package is generated, steps at 50
a cycle of 750 MHz (26.67 ps), where it stepped at 850 MHz before. The
behavioural decks with the Verilog-A DCO keep trtol 1 and the steps given
under Runs.

Before, the transistor decks ran at trtol 1 and the sweeps at 7, and on the
same deck the loop's control read the ring 0.22% faster than the sweeps'
(the design review, finding 36). We measured one deck of each kind at
typical and N = 15 by hand (``ngspice -b``, one thread, 2026-12-26, on the
decks of tree 94776e8): the loop bench's open-loop deck at coarse 81 and fine
6, read from 5 to 40 ns as the bench reads it, and a row sweep of the same
code written by ``dco.write_deck`` (fine 0, 5, 6 and 10 and VP ±100 mV, three
cycles a code). The runs at about 200 steps a cycle are the converged
reference. The CPU times come from a shared machine under load, and repeats
differed by up to 15%.

.. list-table::
   :header-rows: 1

   * - Deck, control, step
     - Ring at fine 6 (MHz)
     - Against the reference
     - Time points (rejected)
     - CPU (s)
   * - open loop, trtol 1, 26.67 ps (the loop before)
     - 750.189
     - −0.154%
     - 3,595 (1,004)
     - 122, 127
   * - open loop, trtol 1, 13.33 ps
     - 750.695
     - −0.086%
     - 3,516 (49)
     - 114
   * - open loop, trtol 7, 26.67 ps
     - 748.522
     - −0.375%
     - 1,757 (8)
     - 64, 73
   * - open loop, trtol 7, 26.47 ps (chosen)
     - 748.287
     - −0.407%
     - 1,770 (9)
     - 68
   * - open loop, trtol 7, 13.33 ps
     - 750.659
     - −0.091%
     - 3,440 (2)
     - 123
   * - open loop, trtol 7, 6.67 ps (reference)
     - 751.343
     - 
     - 6,801 (0)
     - 199
   * - row sweep, trtol 7, 26.50 ps (50 a cycle of its fastest code)
     - 748.450
     - −0.425%
     - 2,371 (0)
     - 64, 69
   * - row sweep, trtol 7, 26.47 ps (chosen)
     - 748.583
     - −0.407%
     - 2,372 (0)
     - 61
   * - row sweep, trtol 1, 26.50 ps
     - 750.319
     - −0.176%
     - 4,373 (1,128)
     - 111
   * - row sweep, trtol 7, 13.25 ps
     - 750.959
     - −0.091%
     - 4,704 (0)
     - 112, 123
   * - row sweep, trtol 7, 6.62 ps (reference)
     - 751.642
     - 
     - 9,367 (0)
     - 168

At the reference the ring at this code runs at 751.34 MHz in place and at
751.64 MHz on ``dco_core`` alone, so its loads in the PLL slow it by 0.30 MHz
(0.04%). We keep 50 steps a cycle because it costs least: under trtol 7 the
transistor decks take half the time points of trtol 1 and the sweeps keep
theirs, whereas 100 steps, which would bring both biases to 0.09%, would
leave the transistor decks' cost where trtol 1 had it and raise every
sweep's about 1.8 times. The bias that remains at typical and 750 MHz:

- Both kinds of deck read the ring 0.41% low at the chosen step, the sweep
  0.36 to 0.48% over the row's codes, and Kdp 1.1% low (420.3 against
  425.1 MHz/V).
- At one step the two agreed at fine 6 to 0.001%, so the open-loop run read
  the ring 0.30 MHz slower in place than the sweep, as the reference does,
  and the shift in place measures the loads.
- Each reading moves with the exact step by more than that. From 26.47 to
  26.67 ps the open-loop run read 0.24 MHz higher, and from 26.47 to
  26.50 ps the sweep read fine 6 0.13 MHz lower and fine 10 0.41 MHz
  lower. A sweep reads each code over three cycles, and the loop bench's
  row is a fit through fine 0, 5 and 10, so the shift that the bench logs
  scatters by a few tenths of a megahertz about the loads' own.

At N = 10 the decks step at 39.41 ps (50.7 a cycle of 500 MHz), and we did
not measure the bias there by hand.

We first stepped the fit's row sweeps at 50 a cycle of the target. That moved
the fit through the same scatter (β_fine 0.02616 to 0.02419 in the loop
bench's fit at typical and N = 15), and at ff_n40C_1v89 and N = 10 the model's
phase step then corrected 0.546 a cycle over four cycles and the bandwidth
read 6.844 MHz, outside the row's 4 MHz (``signoff sim signoff/aaric.toml
model --corner ff_n40C_1v89`` on 52a0117, 2026-12-26). The row sweeps
therefore keep their step, the model bench's decks are the same as before this
change, and the transistor decks follow them.

The loop bench's log now reads the ring 0.55 MHz slower in place than the
fitted row at N = 15 (748.287 against 748.835 MHz at fine 6) and 0.23 MHz
slower at N = 10 (499.216 against 499.447 MHz at fine 5), where it read it
1.354 and 1.598 MHz faster before. Both come from ``signoff sim
signoff/aaric.toml loop --corner tt_027C_1v80 --at ndiv=15`` and ``--at
ndiv=10`` on 2026-12-26, before on 94776e8 and after on 9b0f974:

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 15, before
     - N = 15, after
     - N = 10, before
     - N = 10, after
   * - settling run, locked cycles
     - 91
     - 91
     - 57
     - 57
   * - transistor loop, locked cycles
     - 10
     - 11
     - 11
     - 10
   * - phase error where the pump first acts in full (ps)
     - 368.3
     - 392.1
     - 344.2
     - 365.6
   * - static phase error (ps)
     - 5.5
     - 19.3
     - −12.3
     - −18.0
   * - worst spur (dBc)
     - −42.7
     - −43.5
     - −51.5
     - −41.5
   * - power (mW)
     - 8.561
     - 8.568
     - 6.044
     - 6.054
   * - agreement (%)
     - 8.2
     - 4.7
     - 6.6
     - 8.4
   * - transistor run, ngspice time a reference period (s)
     - 54.9
     - 25.6
     - 41.1
     - 20.1
   * - ``cpu_s``
     - 1630
     - 962
     - 1328
     - 779

At the ``dco`` bench's 26.67 ps the codes far above 750 MHz get fewer steps
a cycle, and every cell on gets 30, 22 and 16 at ss_125C_1v71, typical and
ff_n40C_1v89, so its figure reads low. We measured that bias by hand at
ss_125C_1v71, where the row of 790 MHz is tightest, and at ff_n40C_1v89,
where the steps a cycle are fewest (2026-12-27, on the bench runs' own
header and netlist of 74faec9). Each deck holds the last three codes of the
bench's last run (the band window's top code, every cell on, and every cell
on with the fine row), written by ``dco.sweep`` with the bench's planned
dwell times at trtol 7, first at the bench's step and then at 200, 400 and
800 steps a cycle of every cell on. The bench's whole deck was written again
by the same functions and matched its own to the byte. At 200 and 400 steps
the figures agree within 0.02%, and the runs at 800 are the reference.

.. list-table::
   :header-rows: 1

   * - Corner, deck, step
     - Every cell on (MHz)
     - Against the reference
     - CPU (s)
   * - ss_125C_1v71, the bench's run, 26.67 ps
     - 1234.02
     - −0.833%
     - 
   * - ss_125C_1v71, last three codes, 26.67 ps
     - 1233.674
     - −0.860%
     - 21
   * - ss_125C_1v71, last three codes, 4.05 ps
     - 1244.143
     - −0.019%
     - 85
   * - ss_125C_1v71, last three codes, 2.03 ps
     - 1244.332
     - −0.004%
     - 174
   * - ss_125C_1v71, last three codes, 1.01 ps (reference)
     - 1244.380
     - 
     - 316
   * - ff_n40C_1v89, the bench's run, 26.67 ps
     - 2281.32
     - −0.978%
     - 
   * - ff_n40C_1v89, last three codes, 26.67 ps
     - 2281.691
     - −0.961%
     - 29
   * - ff_n40C_1v89, last three codes, 2.19 ps
     - 2303.410
     - −0.019%
     - 143
   * - ff_n40C_1v89, last three codes, 1.10 ps
     - 2303.751
     - −0.004%
     - 238
   * - ff_n40C_1v89, last three codes, 0.55 ps (reference)
     - 2303.841
     - 
     - 500

The bench's every-cell-on figure therefore reads 0.83% low at ss_125C_1v71
and 0.98% low at ff_n40C_1v89, and at ss it still lies 56% above the row's
790 MHz. Typical was not run; its 22 steps a cycle lie between the two. The
bias is a fixed part of the figure and does not scatter from run to run,
because the bench's deck and step are fixed.

Cost
----

The bench runs up to seven decks side by side, at a niceness of 10, so that
in the rows it takes the cores that the benches running one deck at a time
leave, and under the pump fault, which reruns it at typical, it has the idle
cores. ``signoff sim`` of the bench at typical (2026-12-25), beside the
``loop`` bench at typical, took 272 s of wall time and 730 s of CPU
(``cpu_s``, its own process and its child processes). Its log gives each
part's time: 107 s of ngspice in 75 s of wall time for the cell fit, whose
decks go three side by side, 129 and 130 s for the two ratios' DCO fits, side
by side with their coarse sweeps, 19 and 23 s for the phase steps with their
probes, and 109 and 97 s for the cold starts at N = 10 and 15. The jitter
estimate runs at typical and N = 15 alone: its decks start as soon as the
DCO fit is made, beside the cells' fits, and took 181 s of ngspice. The same
bench with one deck at a time would spread its CPU over 12 minutes or more.
In the clean-clone run of 89aa5ee, beside the other benches, its three runs
took up to 835 s of wall time and 40.4 CPU-minutes together, and its rerun at
typical under the pump fault 308 s and 14.4 CPU-minutes. The bench simulates everything that it prints, and so
does the ``loop`` bench, which makes its own DCO fit at its N and its own cell
fit at the table's trim for its band, from the pump's near-zero slice,
without the bit-by-bit pump deck that only the trim table needs; its decks go
one after another.

The logic's 276 lines into the analog deck (the fine and coarse enables, the
pump's trim and enable, VP hold, the bias enable, the divider's ratio bits and
lock) go through one ``dac_bridge``
each. Bridges of 32 lines, as before, cost more: the code model clears each
output's partials against every input at each iteration. A cold start at
typical and N = 15 run with each form (by hand, 2026-12-25) wrote the same
waveforms byte for byte and took 125.5 s against 131.6 s.

The divider's delay is a line matched at both ends. Open at its far end, it
set breakpoints back and forth until one cold start took 959 s in the run of
0cdd2cc, and one under the pump fault 1831 s
(``doc/failures/model-line-breakpoints.rst``).

Not modelled
------------

- The PFD's timings other than the three near zero skew, and the bias, are
  typical at every corner, and the filter capacitor is not fitted.
- The prescaler's delay is left out, since ck4 clocks only the modulator and
  the search's counts.
- Device noise is absent in transient, so the model's phase error holds only
  the modulator's and the bang-bang loop's own dither. The jitter is the
  separate estimate of ``doc/jitter_budget.rst``.
- The transition across zero skew is a ramp of the model's two early
  releases, which the offsets set, so its width is not free. The tanh fit
  reads it 20 to 32 ps wide in the model against 45 to 59 ps in the cell
  (block fits at the three corners, by hand on 2026-12-23), so near zero the
  model's charge changes faster with skew than the cell's.
- The three PFD times are fitted at the trim of the run alone. At another
  trim the model's charge near zero skew scales with the trim current, which
  the cell's need not: at typical the fit put ``tearly_dn`` at 31.4 ps at
  trim 6 and 23.3 ps at trim 7 (``signoff sim`` of the model bench,
  2026-12-25). The ``models_check`` bench judges the blocks at trims 0, 8 and
  15 with the setting fitted at trim 8.
