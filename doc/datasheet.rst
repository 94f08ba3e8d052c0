AARIC clock generator
=====================

AARIC is a hybrid PLL clock generator for SKY130 systems-on-chip. It
multiplies a 50 MHz reference by an integer N of 10 to 15 into a clock of
500 to 750 MHz, from a 1.8 V supply. The block is made of two parts. The
analog part (``aaric_pll``) holds the DCO, the output buffer, the divider,
the prescaler, the detector with its charge pump and the bias block. The
logic (``aaric_logic``) is clocked at the reference and holds the start-up
sequencer, the band search, the integral path, the pump trim, the lock
detector, the register block and the fout/4 modulator.

Design
------

The loop has two paths. The proportional path is analog. A NAND-based PFD
with reset delay drives a charge pump into a kit poly resistor tied to a
mid-rail bias (VMID), with a small MIM ripple capacitor and no integrating
capacitor. The resistor voltage VP starves one cell in each stage of the
ring. The integral path is digital. A transistor sampling flop decides early
or late (EARLY) at each rising reference edge, and the logic accumulates
those decisions into the fine word of the DCO. A first-order sigma-delta
modulator, clocked at fout/4, dithers that word across the fine row.

The DCO is a five-stage single-ended ring. Each stage holds a main inverter,
51 tri-state matrix cells, two quarter-width fine cells and one
current-starved proportional cell. The 255 matrix cells form the coarse code,
a thermometer that fills the matrix row by row across the five stages
(``CEN0`` to ``CEN254``), and the ten fine cells fill the same way
(``FEN0`` to ``FEN9``). The enables are decoded in the logic. The buffer
drives ``CLK_OUT``, the divider and the prescaler. The divider is three TSPC
2/3 cells with N = 8 + 4·P2 + 2·P1 + P0, and its DIV output is taken from the
last modulus output. The prescaler divides by 4 into ``CK4``, which clocks the
modulator and the band search's counts.

At typical the filter resistor measures 3.44 kΩ, and the pump delivers about
27 µA at trim 0 and 190 µA at trim 15 (model bench fits, the run of c0d3a39).

Operation
---------

After ``rst_n`` is released, through a synchronizer in each clock domain, the
sequencer steps through its phases:

- **Bias.** ``bias_en`` is asserted and VP is held at VMID for
  ``settle_cycles`` reference cycles (16 after reset).
- **Search.** The band search counts fout/4 edges over a window of reference
  cycles. A first count at code 0 predicts the band from ``codes_per_step``,
  and five steps of 8, 4, 2, 1 and 1 codes follow, which reach 16 codes
  either side of the prediction. Each band is tried with the fine word at 5.0,
  the middle of the fine row, at the acquiring gain.
- **Run.** The pump is enabled (``cp_en``), VP is released, and the integral
  path and the modulator start from the band that the search found. The
  integral path starts at the acquiring gain (``k_acquire``) and steps to a
  middle gain and then to the lock gain (``k_lock``), each after
  ``reversals`` reversals of the decision. The fine word is kept within 1 to 10. A word that leaves
  that range moves the coarse code by one and the word by the coarse step of
  the band group crossed (``fractions``).

The pump trim follows the band. The band's top three bits select one of eight
band groups of 32 codes, and the trim table gives each group a trim of 0 to
15. The table's reset value is 8, 6, 7, 8, 10, 10, 10 and 10 for groups 0 to
7, generated from the model's phase-step fits at the three corners.

The lock detector reads EARLY and counts DIV in its own domain. It sets
``lock`` after a window of 64 reference cycles in which the early decisions
lie within 16 of half the window and DIV counts 63 to 65 edges, with no band
move and the lock gain throughout. In lock it watches windows of 256 cycles.
A divided count off by two or more drops lock and, outside manual mode,
restarts the search. A run of 64 decisions of one sign drops lock and returns
the integral path to the acquiring gain. Runs are ignored for 128 cycles after
a band move.

The flop's output EARLY changes some hundreds of picoseconds after the rising
reference edge, and later near zero skew. The logic therefore takes it once,
on the falling reference edge, into ``early_held``, and every consumer reads
that copy on the next rising edge.

Special cases are set from the control register:

- **New N.** Writing a new ratio of 10 to 15 restarts the band search. Any
  other ratio is ignored and the old one is kept. In manual mode a running
  loop keeps its band.
- **Restart.** Writing bit 8 of the control register starts the search again,
  or reloads the preset in manual mode.
- **Manual.** The loop starts from ``preset_band`` and ``preset_fine`` with
  no search, at the lock gain when ``start_locked`` is set. The reset value
  of ``preset_band`` is the code nearest 750 MHz on the core's schematic. On
  the drawn core that code runs well below 750 MHz and a manual start from it
  fails to lock, so ``preset_band`` must be written before a manual start.
- **Open loop.** The pump stays off, VP is held and the word is frozen, while
  the modulator keeps dithering.
- **Calibration failure.** A search that cannot reach the target leaves the
  sequencer in its fail phase with ``cal_failed`` asserted, until a restart
  or a new N.

Absolute conditions
-------------------

No absolute maximum ratings have been characterised for AARIC. Its devices
are the kit's 1.8 V transistors (``nfet_01v8``, ``pfet_01v8`` and their
low-threshold variants), the ``xhigh_po`` poly resistor and the metal3 MIM
capacitor, and the kit's own limits for those devices apply.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - −40
     - 27
     - 125
     - °C
   * - Reference frequency
     -
     - 50
     -
     - MHz
   * - Reference duty cycle, as timed in ``flow/aaric_logic.sdc``
     - 40
     -
     - 60
     - %
   * - Divide ratio N, integer
     - 10
     -
     - 15
     -
   * - Output frequency
     - 500
     -
     - 750
     - MHz

The benches run at three corners, which pair the process with supply,
temperature and the passives' corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - Resistance and capacitance
   * - ss_125C_1v71
     - ss
     - 1.71
     - 125
     - high
   * - tt_027C_1v80
     - tt
     - 1.80
     - 27
     - typical
   * - ff_n40C_1v89
     - ff
     - 1.89
     - −40
     - low

Each block's shortest bench was also run once outside CI at the crossings of
the range (slow and cold, fast and hot at low supply, passives against
transistors), and every row held there (``doc/crossings.rst``).

Electrical characteristics
--------------------------

The figures below are from one run of ``.ci/run`` on a clean clone of
c0d3a39 on 2026-12-27, which runs ``signoff run`` on both configurations
inside ``make test``. It ended in SIGNOFF OPEN for ``aaric``, with every item
that failed standing in ``signoff/pending``, and in SIGNOFF PASS for
``dco_core``. Figures from runs outside CI name their own run. Each row gives
the figure at each corner, and a dash marks a corner at which the row does
not hold. Limits marked (project) are the project's own rows, and the others
are the specification's.

The sources are named as follows:

- **schematic** is a transistor bench on the xschem and SPICE netlists, with
  junction areas and estimated wire loads. Every transistor figure of
  ``aaric`` is of this kind, and the loop does not run on the drawn core yet.
- **extracted** is the drawn ring core, extracted with capacitance only
  unless the row says otherwise, and simulated in the ring bench.
- **drawn GDS** is measured on the drawn core's geometry.
- **model** is the ngspice loop model, every block behavioural and fitted to
  the schematic at its corner, with the whole logic co-simulated in d_cosim.
- **budget estimate** is the Python jitter budget built from ``.noise`` runs
  and simulated sensitivities.
- **Icarus logic bench** is the logic around the event-driven twin of the
  loop.
- **routed flow** is the logic through the kit's stock OpenROAD flow.

The loop rows run at N = 15 (750 MHz) at each corner and at N = 10 (500 MHz)
at typical, each at the pump trim that the table gives its band: 10 at
ss_125C_1v71, 7 at typical and 6 at ff_n40C_1v89 at N = 15, and 6 at
typical and N = 10. The model rows run at N = 10 and 15 from one model run a
corner.

Frequency range and DCO
~~~~~~~~~~~~~~~~~~~~~~~

The ``dco`` bench sweeps the coarse code of ``dco_core`` with its loads. The
drawn core's rows come from ``signoff/dco_core.toml``, which signs the core
off alone with the kit's DRC decks, LVS against its schematic without the wire
estimates, extraction of capacitance and the ring bench.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Lowest frequency
     - every cell off, VP at mid-rail
     - 186.98
     - 261.6
     - 360.29
     - ≤ 475
     - MHz
     - schematic
     - c0d3a39
   * - Highest frequency
     - every cell on, VP at mid-rail
     - 1234.02
     - 1673.12
     - 2281.32
     - ≥ 790
     - MHz
     - schematic
     - c0d3a39
   * - Fine row span over the largest coarse step
     - bands that reach 475 to 790 MHz
     - 1.813
     - 2.112
     - 1.841
     - ≥ 1.5
     -
     - schematic
     - c0d3a39
   * - Largest coarse step
     - bands that reach 475 to 790 MHz
     - 4.623
     - 6.474
     - 9.546
     - ≤ 10 (project)
     - MHz
     - schematic
     - c0d3a39
   * - Proportional gain Kdp
     - band nearest 750 MHz, VP stepped 100 mV either way
     - –
     - 0.4206
     - –
     - 0.3 to 0.6 (project)
     - GHz/V
     - schematic
     - c0d3a39
   * - DCO constants against the sweep
     - worst departure as a share of its tolerance: the package at typical,
       the twin's fit at each corner
     - 0
     - 0.473
     - 0
     - ≤ 1 (project)
     -
     - schematic
     - c0d3a39
   * - Highest frequency with the wire estimates removed
     - every cell on
     - **1435.3, unmet**
     - –
     - –
     - ≥ 1760 (project)
     - MHz
     - schematic (dco_sizing bench)
     - c0d3a39
   * - Highest frequency of the drawn core
     - every cell on, VP at mid-rail
     - 1026.62
     - 1367.55
     - 1840.69
     - ≥ 790
     - MHz
     - extracted (capacitance only)
     - c0d3a39
   * - Worst stage-net path
     - between a driving and a reading via1, every via cut counted
     - 15.14
     - 13.01
     - 11.11
     - ≤ 60 (project)
     - ohm
     - drawn GDS
     - c0d3a39
   * - Stage-net metal delay above via1
     - Elmore delay of the drawn metal above via1 as a share of the 133.3 ps
       stage at 750 MHz, not a bound
     - 3.976
     - 3.126
     - 2.572
     - ≤ 5 (project)
     - %
     - drawn GDS and extracted capacitance
     - c0d3a39

Notes on these rows:

- The every-cell-on figures of the ``dco`` bench read low, because at its
  26.67 ps step every cell on gets 30, 22 and 16 time steps a cycle. They
  read 0.83% low at ss_125C_1v71 and 0.98% low at ff_n40C_1v89 against
  converged runs of its own deck (by hand on 2026-12-27,
  ``doc/loop_model.rst``, Time step).
- The ``dco_constants`` row compares the bench's sweep with the logic's DCO
  package (``rtl/aaric_dco_pkg.sv``) at typical and with the twin's fit of
  each corner. The tolerances are 2% on codes a step, Tmax, β and Kdp, 5% on
  β_fine, 2 codes on ``BAND_750`` and 1/16 fine cell on each band group's
  coarse step. The package and the twin's fits were generated again from the
  dco runs of 74faec9 (``signoff sim``, 2026-12-27), and the 0.473 at typical
  is band group 0's rounding to 1/16 fine cell.
- Against the schematic with no wire, the drawn core keeps 0.715 of the
  speed at ss_125C_1v71 (1026.62 against 1435.3 MHz). The drawn wire on each
  stage net is 200 to 247 fF.
- The bare-speed row is unmet. It asks for 1760 MHz, a figure set for an
  extraction factor as low as 0.45, and the core reaches 1435.3 MHz. The
  drawn core measures 0.715, so every cell on still runs at 1026.62 MHz
  extracted, above the 790 MHz of the specification. Raising the bare figure
  would take more rows or stronger cells and more power (design review,
  finding 13), so the 51 rows are kept.
- The enables' drawn loads are 25.7 to 35.8 fF (coarse) and 10.0 to 18.0 fF
  (fine) over the corners (extracted, the run of c0d3a39).

Loop dynamics
~~~~~~~~~~~~~

The ``model`` bench fits the DCO, the pump bit by bit, the filter resistance,
the PFD near zero skew, the flop's flip skew and the divider's delay on
transistors at its corner, then runs the model from a 300 ps reference phase
step at the lock gain after trim. Bandwidth and peaking are those of the loop
sampled at the reference, from the fitted correction a cycle. The agreement
rows compare the model with the ``loop`` bench's step deck on the same step,
both started from the settled word with the logic in its run phase (Lock,
below). The behavioural blocks are held to the cells at typical alone, each
fitted there as the model bench fits it.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Closed-loop bandwidth after trim
     - N = 10
     - 2.611
     - 2.863
     - 2.392
     - 1 to 4
     - MHz
     - model
     - c0d3a39
   * - Closed-loop bandwidth after trim
     - N = 15
     - 2.663
     - 2.405
     - 2.444
     - 1 to 4
     - MHz
     - model
     - c0d3a39
   * - Bandwidth after trim, centred
     - N = 10 / 15
     - –
     - 2.863 / 2.405
     - –
     - 1.5 to 3.5 (project)
     - MHz
     - model
     - c0d3a39
   * - Peaking after trim
     - N = 10
     - 0.524
     - 0.529
     - 0.496
     - ≤ 2
     - dB
     - model
     - c0d3a39
   * - Peaking after trim
     - N = 15
     - 0.636
     - 0.867
     - 0.818
     - ≤ 2
     - dB
     - model
     - c0d3a39
   * - Model against the step deck, fitted correction a cycle after a phase step
     - 370 ps step, N = 15, trim 10 / 7 / 6
     - 0.5
     - 3.0
     - 5.4
     - ≤ 20
     - %
     - model and schematic
     - c0d3a39
   * - Model against the step deck, as above
     - N = 10, trim 6
     - –
     - 3.8
     - –
     - ≤ 20
     - %
     - model and schematic
     - c0d3a39
   * - Behavioural pump against the cell, charge a cycle
     - 300 ps of either sign, trims 0, 8 and 15
     - –
     - −6.07
     - –
     - ±10 (project)
     - %
     - model and schematic
     - c0d3a39
   * - Behavioural PFD against the cell
     - same cycles
     - –
     - −5.61
     - –
     - ±10 (project)
     - %
     - model and schematic
     - c0d3a39
   * - Behavioural bias against the cell
     - same cycles
     - –
     - −0.24
     - –
     - ±10 (project)
     - %
     - model and schematic
     - c0d3a39
   * - Behavioural PFD, pump and bias together
     - same cycles, worst at trim 0
     - –
     - −9.34
     - –
     - ±10 (project)
     - %
     - model and schematic
     - c0d3a39
   * - PFD reset pulse, model against cell
     - zero skew
     - –
     - 10.07
     - –
     - ±20 (project)
     - %
     - model and schematic
     - c0d3a39
   * - Behavioural flop decides as the cell
     - 20 ps of either sign, trims 0, 8 and 15
     - –
     - all agree
     - –
     - all agree (project)
     -
     - model and schematic
     - c0d3a39

In the run of c0d3a39 the step deck corrected 0.250, 0.250 and 0.303 of the
error a cycle at ss_125C_1v71, typical and ff_n40C_1v89 at N = 15, and the
model 0.248, 0.258 and 0.287. At typical and N = 10 the step deck corrected
0.327 and the model 0.315. The step deck ends long before it settles, so its
offset is held at the settled error that both decks give when fitted
together with one decay: −25.0, 5.3 and −6.2 ps at N = 15 and −24.3 ps at
typical and N = 10. After trim the bandwidth lies 1.392 to 1.863 MHz
above the row's 1 MHz and 1.137 to 1.608 MHz below its 4 MHz at the six
points.

Note that the bandwidth and peaking rows read one fit of the correction a
cycle after a 300 ps step from the preset start. They are not the loop's
small-signal transfer in lock, where both the transistors and the model
correct a larger share of a small error (design review, finding 35). That
measure is not built.

Jitter
~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate and never the jitter of a noiseless
run. The budget is run at typical alone, where its row stands. Its lines are
given under Jitter budget below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Integrated jitter, 10 kHz to 25 MHz
     - 750 MHz, N = 15
     - –
     - 5.16
     - –
     - ≤ 12
     - ps rms
     - budget estimate
     - c0d3a39
   * - Integrated jitter, stretch
     - 750 MHz, N = 15
     - –
     - 5.16
     - –
     - ≤ 9 (stretch)
     - ps rms
     - budget estimate
     - c0d3a39

Spurs and static error
~~~~~~~~~~~~~~~~~~~~~~

The spur and static-error rows come from the ``loop`` bench's lock deck,
twelve reference periods started in lock with every analog block on
transistors and the logic co-simulated (Lock, below). The detector and VMID
rows come from the ``offset`` and ``vmid`` benches.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Worst spur at the reference and its sub-harmonics
     - lock deck, 12 periods, N = 15, trim 10 / 7 / 6
     - −54.8
     - −49.5
     - −38.0
     - ≤ −33
     - dBc
     - schematic
     - c0d3a39
   * - Worst spur, as above
     - lock deck, N = 10, trim 6
     - –
     - −48.0
     - –
     - ≤ −33
     - dBc
     - schematic
     - c0d3a39
   * - Drift of the phase error across the spur's window, printed
     - lock deck, straight line through its errors, N = 15, trim 10 / 7 / 6
     - −30.2
     - +9.1
     - −8.3
     - –
     - ps
     - schematic
     - c0d3a39
   * - Drift across the spur's window, printed
     - lock deck, N = 10, trim 6
     - –
     - −8.8
     - –
     - –
     - ps
     - schematic
     - c0d3a39
   * - Static phase error at the sampling flop, no offset trim
     - lock deck, last ten edges, N = 15, trim 10 / 7 / 6
     - −13.6
     - 5.0
     - −3.8
     - ±200
     - ps
     - schematic
     - c0d3a39
   * - Static phase error, as above
     - lock deck, N = 10, trim 6
     - –
     - −17.1
     - –
     - ±200
     - ps
     - schematic
     - c0d3a39
   * - Detector zero offset
     - zero net pump charge less the flop's flip skew, worse of trims 0 and 15
     - −6.45
     - −4.42
     - −9.71
     - ±50 (project)
     - ps
     - schematic
     - c0d3a39
   * - VMID excursion
     - lone 1 ns UP or DN pulse, and 50 MHz UP/DN pairs 300 ps apart, trims 0 and 15
     - 2.02
     - 2.61
     - 3.49
     - ≤ 5 (project)
     - mV
     - schematic
     - c0d3a39
   * - VMID excursion at pump enable
     - VMID settled, trims 0 and 15
     - 0.541
     - 0.535
     - 0.576
     - ≤ 10 (project)
     - mV
     - schematic
     - c0d3a39
   * - VMID settling after the last pump edge
     - to within 1 mV
     - 2.2
     - 2.1
     - 1.95
     - ≤ 10 (project)
     - ns
     - schematic
     - c0d3a39
   * - VMID settling after pump enable
     - to within 1 mV
     - 0
     - 0
     - 0
     - ≤ 100 (project)
     - ns
     - schematic
     - c0d3a39

The spur rows read the lock deck, which starts at the settling run's static
error with no step, and the drift rows state how far its phase error still
moves across the window (design review, finding 37). At ss_125C_1v71 the
lock deck starts at 6.2 ps, and its error still falls from 7 to −21 ps over
the window towards the −25.0 ps that both decks settle to, which the drift of
−30.2 ps states. The spur there reads −54.8 dBc.

Lock
~~~~

The lock time comes from the model's cold start, from reset release with the
logic's own reset values, stopped at the lock flag. Lock on transistors is
shown in two parts, because the whole loop on transistors would take over 30
minutes a corner to settle (design review, finding 39). The settling run has
the behavioural DCO and divider, fitted at the corner, and acquires from the
preset codes with a 400 ps error. From its settled word two transistor decks
then run side by side, with every analog block on transistors and the logic
already in its run phase, so the pump acts in full on the first reference
edge (``doc/loop_model.rst``, Transistor decks):

- The **step deck** records twelve reference edges after a 370 ps step. It
  gives the start error and the correction a cycle that the agreement rows
  compare with the model's, and prints its locked cycles at its end.
- The **lock deck** records twelve periods started in lock, at the settling
  run's static error with no step. It gives the locked cycles, the static
  error, the spur and the power.

Each deck counts the reference cycles at its end with the right count and a
settled phase. At typical one lock deck serves both lock rows
(``lock_typical`` and ``lock_corners``).

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Reset release to lock flag
     - N = 10, cold start
     - 12.108
     - 13.548
     - 10.808
     - ≤ 15
     - µs
     - model
     - c0d3a39
   * - Reset release to lock flag
     - N = 15, cold start
     - 10.928
     - 11.048
     - 12.368
     - ≤ 15
     - µs
     - model
     - c0d3a39
   * - Settling run, locked reference cycles
     - of 125, N = 15, trim 10 / 7 / 6
     - 113
     - 91
     - 63
     - ≥ 20
     -
     - schematic detector, model DCO and divider
     - c0d3a39
   * - Lock deck, locked reference cycles
     - of 12 periods started in lock, N = 15, trim 10 / 7 / 6
     - 10
     - 11
     - 11
     - ≥ 5
     -
     - schematic
     - c0d3a39
   * - Lock deck, locked reference cycles
     - of 12, N = 10, trim 6
     - –
     - 11
     - –
     - ≥ 5
     -
     - schematic
     - c0d3a39
   * - Step deck, phase error at the first reference edge, on which the pump acts in full
     - 370 ps step, N = 15, trim 10 / 7 / 6
     - 372.6
     - 374.6
     - 361.3
     - ≥ 300
     - ps
     - schematic
     - c0d3a39
   * - Step deck, locked reference cycles at its end, printed
     - of 11, N = 15, trim 10 / 7 / 6
     - 4
     - 5
     - 5
     - –
     -
     - schematic
     - c0d3a39
   * - Step deck, locked reference cycles at its end, printed
     - of 11, N = 10, trim 6
     - –
     - 4
     - –
     - –
     -
     - schematic
     - c0d3a39
   * - Shortest fout/4 period from reset release to lock flag
     - model cold starts, N = 10 and 15
     - 191.7
     - 208.9
     - 193.5
     - ≤ 250
     - MHz
     - model
     - c0d3a39
   * - Twin's worst reset release to lock flag, printed
     - at each corner's DCO fit, cold starts at N = 10 to 15, three phases each
     - 13.97
     - 13.17
     - 13.35
     - –
     - µs
     - Icarus logic bench
     - c0d3a39

The twin of the Icarus logic bench also printed, in the run of c0d3a39, cold
starts with trim 15 written to every band group locking in 10.79 to
12.67 µs, a new N relocking in 10.71 to 13.65 µs and a restart written in
lock relocking in 11.55 to 12.65 µs. Under drift the band moved one code
each way at every corner with no loss of lock. The twin's fout/4 rows are
under Logic.

Power
~~~~~

Power is stated at typical. The analog blocks and divider are measured over
the lock deck's twelve periods at 750 MHz, and each block's share on its own
bench.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Analog blocks and divider
     - 750 MHz, N = 15, trim 7, lock deck
     - –
     - 8.564
     - –
     - ≤ 18
     - mW
     - schematic
     - c0d3a39
   * - DCO core
     - band nearest 750 MHz
     - –
     - 7.631
     - –
     - ≤ 10 (project)
     - mW
     - schematic
     - c0d3a39
   * - Output buffer
     - 750 MHz, into CLK_OUT, divider and prescaler
     - –
     - 0.214
     - –
     - ≤ 1 (project)
     - mW
     - schematic
     - c0d3a39
   * - Divider
     - 750 MHz, N = 15
     - –
     - 0.075
     - –
     - ≤ 1.5 (project)
     - mW
     - schematic
     - c0d3a39
   * - Prescaler
     - 750 MHz
     - –
     - 0.033
     - –
     - ≤ 0.5 (project)
     - mW
     - schematic
     - c0d3a39

Output duty
~~~~~~~~~~~

The ``buffer`` bench drives the buffer from the ring at 750 MHz, loaded with
the divider and prescaler, at typical and in 10 mismatch samples. The figure
is the range over the samples.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Output duty cycle
     - 750 MHz, 10 mismatch samples
     - –
     - 49.73 to 51.00
     - –
     - 45 to 55
     - %
     - schematic
     - c0d3a39

Divider and prescaler
~~~~~~~~~~~~~~~~~~~~~

The band search's highest frequency is 1.2, 1.6 and 2.0 GHz at ss, typical
and ff. The top-frequency rows give the highest input frequency that counts
right, from 400 MHz up, over that figure.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Input cycles per DIV period
     - N = 10, 750 MHz, mean of 8 periods
     - 10
     - 10
     - 10
     - 9.99 to 10.01 (project)
     -
     - schematic
     - c0d3a39
   * - Input cycles per DIV period
     - N = 15, 750 MHz, mean of 8 periods
     - 15
     - 15
     - 15
     - 14.99 to 15.01 (project)
     -
     - schematic
     - c0d3a39
   * - DIV duty cycle
     - N = 15, 750 MHz
     - 46.58
     - 46.66
     - 46.66
     - 40 to 60 (project)
     - %
     - schematic
     - c0d3a39
   * - Divider top frequency over the band search's highest
     - N = 10 and 15, search's highest 1.2, 1.6 and 2.0 GHz
     - 1.54
     - 1.53
     - 1.60
     - ≥ 1 (project)
     -
     - schematic
     - c0d3a39
   * - Input cycles per CK4 period
     - 750 MHz
     - 4
     - 4
     - 4
     - 3.99 to 4.01 (project)
     -
     - schematic
     - c0d3a39
   * - Input cycles per CK4 period
     - band search's highest frequency
     - 4
     - 4
     - 4
     - 3.99 to 4.01 (project)
     -
     - schematic
     - c0d3a39
   * - CK4 duty cycle
     - 750 MHz
     - 49.94
     - 50.04
     - 50.02
     - 45 to 55 (project)
     - %
     - schematic
     - c0d3a39
   * - CK4 duty cycle
     - band search's highest frequency
     - 49.86
     - 50.11
     - 50.04
     - 45 to 55 (project)
     - %
     - schematic
     - c0d3a39
   * - Prescaler top frequency over the band search's highest
     - counting right from 400 MHz up
     - 2.54
     - 2.31
     - 2.28
     - ≥ 1 (project)
     -
     - schematic
     - c0d3a39

Logic
~~~~~

The logic bench runs in Icarus around the twin of the loop, with each
corner's DCO fit inside, and has no corner of its own. Its rows are judged
once. The twin's ring peaks in acquisition well above the code's own
frequency, because a long UP pulse after the band search lifts VP, so the
fout/4 domain is timed at that peak and not at the highest code. The flow
times ``ck4`` at 250 MHz (4.0 ns), ``div`` at 125 MHz (8.0 ns) and
``ref_clk`` at 50 MHz. The flop's clock-to-output rows give the timing of
EARLY, which ``flow/aaric_logic.sdc`` sets as an input delay of 0.2 ns (min)
to 0.6 ns (max) after the rising reference edge. The logic takes EARLY on the
falling edge.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 6 10 6

   * - Parameter
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Limit
     - Unit
     - Source
     - Run
   * - Logic bench, failed checks
     - no corner, each corner's DCO fit inside
     - –
     - 0
     - –
     - 0
     -
     - Icarus logic bench
     - c0d3a39
   * - Logic bench, cases
     - one a calibration that cannot succeed
     - –
     - 81
     - –
     - ≥ 6
     -
     - Icarus logic bench
     - c0d3a39
   * - Outputs unknown after reset
     - reset test
     - –
     - 0
     - –
     - 0
     -
     - Icarus logic bench
     - c0d3a39
   * - Twin's shortest fout/4 period over its cases
     - at each corner's DCO fit, trim 15 written among the cases
     - 218.5
     - 219.7
     - 210.9
     - ≤ 250
     - MHz
     - Icarus logic bench
     - c0d3a39
   * - Twin's ring peak in acquisition, printed
     - code and VP together
     - 963.1
     - 1037.3
     - 1120.6
     - –
     - MHz
     - Icarus logic bench
     - c0d3a39
   * - Sampling flop clock-to-output, printed
     - clear decision, 300 ps of skew
     - 381 to 431
     - 287 to 325
     - 219 to 250
     - –
     - ps
     - schematic
     - c0d3a39
   * - Sampling flop clock-to-output near zero skew, printed
     - slowest
     - 552
     - 470
     - 317
     - –
     - ps
     - schematic
     - c0d3a39

The routed figures are the ``flow`` bench's, read from the stock flow's own
reports in the run of c0d3a39, with the slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty and the SDC's 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 22 34 8 6 5 15 10

   * - Parameter
     - Condition
     - Figure
     - Limit
     - Unit
     - Source
     - Run
   * - Worst setup slack
     - slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, 5% derate
     - 0.173
     - ≥ 0
     - ns
     - routed flow
     - c0d3a39
   * - Worst hold slack
     - as above
     - 0.082
     - ≥ 0
     - ns
     - routed flow
     - c0d3a39
   * - Violations after detailed routing
     -
     - 0
     - 0
     -
     - routed flow
     - c0d3a39

The slack of each clock domain on the routed design, one Liberty at a time,
is in the README (Timing). The least setup slack is the fout/4 domain's at
the slow corner (0.173 ns), and the least hold slack is a reset removal at
the fast corner (0.090 ns with the fast Liberty alone, against the flow's
0.082 ns with both corners loaded).

Figures from runs outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were made outside CI and are not judged by signoff. Each names
its run. The rows at N = 10 and 12 come from the single transistor run of 22
reference periods that the ``loop`` bench ran before its two decks. The
earlier drawing is the ring core joined only above the array, before the
joints at six heights. It was extracted with capacitance only and run in the
``dco`` bench.

.. list-table::
   :header-rows: 1
   :widths: 22 22 8 8 8 6 12 14

   * - Figure
     - Condition
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
     - Unit
     - Source
     - Run
   * - Highest frequency, extracted with resistance
     - every cell on, VP at mid-rail
     - 900.3
     - 1151.4
     - –
     - MHz
     - extracted (resistance and capacitance)
     - make ring-rc on b3cdbd6
   * - Loss against capacitance alone
     - as above, against the 10% of the design review's fix (finding 31)
     - 12.3
     - 15.8
     - –
     - %
     - extracted
     - make ring-rc on b3cdbd6
   * - Loss with the diffusion contacts at 1 milliohm a cut
     - as above
     - 9.2
     - 11.9
     - –
     - %
     - extracted
     - ngspice by hand on b3cdbd6, 2026-12-27
   * - Loss of a kit gate, seven sky130_fd_sc_hd__inv_2 in a ring
     - the same extraction
     - 8.3
     - 10.1
     - –
     - %
     - extracted
     - make ring-floor on b3cdbd6
   * - Average supply drop at the main inverters' terminals
     - every cell on
     - ≤ 15.4
     - –
     - –
     - mV
     - extracted (resistance and capacitance)
     - ngspice by hand, 2026-12-26
   * - Single transistor run at N = 10, agreement
     - trim 7 at ss, trim 8 at ff
     - 18.7
     - –
     - 12.6
     - %
     - model and schematic
     - signoff sim, 2026-12-25
   * - Single transistor run at N = 10, locked cycles of 22
     - as above
     - 9
     - –
     - 5
     -
     - schematic
     - signoff sim, 2026-12-25
   * - Single transistor run at N = 10, static phase error
     - as above
     - −27.9
     - –
     - 1.8
     - ps
     - schematic
     - signoff sim, 2026-12-25
   * - Single transistor run at N = 10, worst spur
     - as above
     - −46.4
     - –
     - −35.5
     - dBc
     - schematic
     - signoff sim, 2026-12-25
   * - Single transistor run at N = 12, agreement
     - trim 6, against the 20% of the rows at N = 10 and 15
     - –
     - **22.3**
     - –
     - %
     - model and schematic
     - outside CI (signoff/pending, loop_n11_14)
   * - Every cell off, earlier drawing
     - VP at mid-rail
     - 160.25
     - 220.52
     - 300.36
     - MHz
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba
   * - Every cell on, earlier drawing
     - VP at mid-rail
     - 1064.5
     - 1415.4
     - 1905.7
     - MHz
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba
   * - Fine row span over the largest coarse step, earlier drawing
     - bands that reach 475 to 790 MHz
     - 2.051
     - 2.027
     - 2.287
     -
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba
   * - Largest coarse step, earlier drawing
     - bands that reach 475 to 790 MHz
     - 3.741
     - 5.451
     - 7.315
     - MHz
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba
   * - Kdp, earlier drawing
     - band nearest 750 MHz
     - 0.2591
     - 0.3437
     - 0.4427
     - GHz/V
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba
   * - DCO power, earlier drawing
     - band nearest 750 MHz
     - 8.553
     - 9.251
     - 10.248
     - mW
     - extracted (capacitance only)
     - signoff sim, 2026-12-25, copy of 2fd77ba

On the earlier drawing the ``dco`` rows held at their corners. Kdp at
ss_125C_1v71 and the power at ff_n40C_1v89 fall outside the project's ranges
for them, but those rows hold at typical alone. The loop bench on the same
copy at typical and N = 15 met every row that it prints, with 10.246 mW for
the analog blocks and divider (``doc/layout.rst``).

Ports
-----

The analog part, ``aaric_pll`` (``spice/aaric_pll.spice``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - REF
     - in
     - reference clock, 50 MHz, buffered once for the PFD and the sampling
       flop
   * - CLK_OUT
     - out
     - output clock, 500 to 750 MHz
   * - DIV
     - out
     - divided clock, to the detector and to ``div`` of the logic
   * - CK4
     - out
     - fout/4, to ``ck4`` of the logic
   * - EARLY
     - out
     - sampling flop's decision, to ``early`` of the logic
   * - VP
     - analog
     - proportional control voltage, the pump's filter node
   * - VMID
     - analog
     - mid-rail bias from the bias block, the filter resistor's far end
   * - T0 to T3
     - in
     - pump trim, from ``cp_trim[3:0]``
   * - P0 to P2
     - in
     - divider ratio, N = 8 + 4·P2 + 2·P1 + P0, from ``p[2:0]``
   * - CP_EN
     - in
     - pump enable, from ``cp_en``
   * - VP_HOLD
     - in
     - ties VP to VMID through the hold switch, from ``vp_hold``
   * - BIAS_EN
     - in
     - bias block enable, from ``bias_en``
   * - FEN0 to FEN9
     - in
     - fine-cell enables from ``fine_en[9:0]``. FENj enables the fine cell of
       stage j mod 5 + 1.
   * - CEN0 to CEN254
     - in
     - matrix-cell enables from ``coarse_en[254:0]``. CENk enables the matrix
       cell of row k/5 (integer part) at stage k mod 5 + 1.
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The logic, ``aaric_logic`` (``rtl/aaric_logic.sv``):

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - reference clock, 50 MHz
   * - ``div``
     - in
     - divided clock from DIV
   * - ``ck4``
     - in
     - fout/4 from CK4
   * - ``rst_n``
     - in
     - reset, active low, asserted at once and released on each domain's
       clock
   * - ``early``
     - in
     - the sampling flop's decision from EARLY
   * - ``coarse_en[254:0]``
     - out
     - matrix-cell enables, a thermometer of the band
   * - ``fine_en[9:0]``
     - out
     - fine-cell enables, the modulator's output
   * - ``cp_trim[3:0]``
     - out
     - pump trim of the present band group
   * - ``p[2:0]``
     - out
     - divider ratio bits, the low three bits of N
   * - ``cp_en``
     - out
     - pump enable
   * - ``vp_hold``
     - out
     - VP hold, asserted outside the closed loop
   * - ``bias_en``
     - out
     - bias block enable
   * - ``reg_address[3:0]``
     - in
     - register address
   * - ``reg_write_data[15:0]``
     - in
     - register write data
   * - ``reg_write``
     - in
     - write strobe, sampled on the rising edge of ``ref_clk``
   * - ``reg_read_data[15:0]``
     - out
     - register read data, decoded from ``reg_address`` without a clock
   * - ``lock``
     - out
     - lock flag
   * - ``cal_failed``
     - out
     - the band search could not reach the target

Registers
---------

The register block is clocked by ``ref_clk`` and reset by ``rst_n``. Writes
take effect on the rising edge with ``reg_write`` asserted. Bits not listed
read as 0, and address 0xf reads 0. The reset values below are those of
``aaric_logic`` with its default parameters.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 20 8 10 32

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0x0
     - control
     - 3:0
     - ``ndiv``
     - R/W
     - 15
     - divide ratio N. A write below 10 leaves the old ratio.
   * -
     -
     - 4
     - ``manual``
     - R/W
     - 0
     - start from the preset band and word, with no search
   * -
     -
     - 5
     - ``open_loop``
     - R/W
     - 0
     - pump off and VP held, the word frozen
   * -
     -
     - 6
     - ``start_locked``
     - R/W
     - 0
     - a manual start begins at the lock gain
   * -
     -
     - 8
     - ``restart``
     - W
     - 0
     - a one-cycle restart, reads 0
   * - 0x1
     - status
     - 0
     - ``lock``
     - R
     - 0
     - lock flag
   * -
     -
     - 1
     - ``cal_failed``
     - R
     - 0
     - calibration failed
   * -
     -
     - 2
     - ``gear``
     - R
     - 0
     - integral path at the lock gain
   * -
     -
     - 6:4
     - ``phase``
     - R
     - 0
     - sequencer phase: 0 off, 1 bias, 2 search, 3 run, 4 fail
   * - 0x2
     - band
     - 7:0
     - ``band``
     - R
     - 0
     - present coarse code
   * - 0x3
     - fine
     - 11:0
     - ``fine``
     - R
     - 0
     - present fine word, 4 integer and 8 fractional bits
   * - 0x4
     - preset band
     - 7:0
     - ``preset_band``
     - R/W
     - 83
     - coarse code of a manual start (``BAND_750``, from the core's schematic)
   * - 0x5
     - preset fine
     - 11:0
     - ``preset_fine``
     - R/W
     - 0x500
     - fine word of a manual start, 4 integer and 8 fractional bits
   * - 0x6
     - trims, groups 0 to 3
     - 15:0
     - ``trims[3:0]``
     - R/W
     - 0x8768
     - pump trim of band groups 0 to 3, four bits each, group 0 in bits 3:0
   * - 0x7
     - trims, groups 4 to 7
     - 15:0
     - ``trims[7:4]``
     - R/W
     - 0xaaaa
     - pump trim of band groups 4 to 7
   * - 0x8
     - fractions, groups 0 and 1
     - 15:0
     - ``fractions[1:0]``
     - R/W
     - 0x4444
     - coarse step in fine LSB of each band group, 4 integer and 4
       fractional bits, group 0 in bits 7:0
   * - 0x9
     - fractions, groups 2 and 3
     - 15:0
     - ``fractions[3:2]``
     - R/W
     - 0x4444
     - as 0x8
   * - 0xa
     - fractions, groups 4 and 5
     - 15:0
     - ``fractions[5:4]``
     - R/W
     - 0x4444
     - as 0x8
   * - 0xb
     - fractions, groups 6 and 7
     - 15:0
     - ``fractions[7:6]``
     - R/W
     - 0x4444
     - as 0x8
   * - 0xc
     - gain
     - 3:0
     - ``k_acquire``
     - R/W
     - 3
     - gain shift while acquiring
   * -
     -
     - 7:4
     - ``k_lock``
     - R/W
     - 10
     - gain shift in lock
   * -
     -
     - 11:8
     - ``reversals``
     - R/W
     - 4
     - decision reversals before each change of gain
   * - 0xd
     - search
     - 9:0
     - ``codes_per_step``
     - R/W
     - 709
     - codes for a relative rise of 1 in frequency, 6 integer and 4
       fractional bits
   * - 0xe
     - settle
     - 7:0
     - ``settle_cycles``
     - R/W
     - 16
     - reference cycles of the bias phase

The reset values of ``preset_band``, ``fractions`` and ``codes_per_step``
come from ``rtl/aaric_dco_pkg.sv``, and those of the trims from
``rtl/aaric_trim_pkg.sv``, so a resized core or a new trim table changes
them.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Size (µm)
     - Source
     - Run
   * - Ring core (``dco_core``), drawn
     - 10357
     - 47.2 by 219.43
     - drawn GDS
     - c0d3a39
   * - Logic, die
     - 112014
     -
     - routed flow
     - c0d3a39
   * - Logic, core
     - 109307
     -
     - routed flow
     - c0d3a39
   * - Logic, standard cells
     - 51524
     -
     - routed flow
     - c0d3a39

The ring core contains the five main inverters, the 255 matrix cells, the ten
fine cells and the five proportional cells, with a supply ring of metal2 and
metal4 straps (``doc/layout.rst``). The buffer, divider, prescaler, detector,
pump and bias block are not drawn, so they have no area yet.

Jitter budget
-------------

Every line below is an estimate. The ring's period variance is taken from
``.noise`` on a main-chain stage and an impulse sensitivity function from
charge kicks, and is scaled by 1 − ϑ[X,Y] at the locked code. Pump, resistor
and VMID noise come from ``.noise`` of VP, and quantization, dither and the
reference from loop equations. Each line is shaped by the loop and integrated
from 10 kHz to 25 MHz at 750 MHz (N = 15), at typical. The method is given in
``doc/jitter_budget.rst``.

.. list-table::
   :header-rows: 1

   * - Source (estimate)
     - ps rms
     - Source of the line
     - Run
   * - ring (1.31 white, 3.14 flicker)
     - 3.40
     - schematic ``.noise`` and kicks, scaled by 1 − ϑ
     - c0d3a39
   * - fine-code quantization
     - 1.59
     - loop equations, model fit
     - c0d3a39
   * - bang-bang dither
     - 0.37
     - loop equations, model fit
     - c0d3a39
   * - pump, resistor and VMID
     - 3.48
     - schematic ``.noise`` of VP
     - c0d3a39
   * - reference
     - 0.49
     - assumed floor of −145 dBc/Hz at 50 MHz
     - c0d3a39
   * - total (rss)
     - 5.16
     - budget estimate
     - c0d3a39

The loop that shapes the lines has a bandwidth of 2.40 MHz, and ϑ is 0.870 at
coarse 81, which leaves 220 fs of the ring's 611 fs period jitter from white
noise. Note the limits of the estimate:

- Flicker dominates the ring line. It rests on the kit's 1/f models, and the
  1 − ϑ scaling, derived for white noise, is applied to it as well.
- The reference floor and the PFD reset width are assumed, and the flop,
  divider and buffer noise are not in the budget.
- Disabled tri-state and fine cells are taken as silent.
- Only typical has been run, on the schematic, and the budget has not been
  compared with any measurement.

Plots
-----

.. figure:: tuning_curves.png

   DCO frequency against coarse code on the schematic, VP at mid-rail, at the
   three corners, drawn by ``make plots`` from the ``dco`` bench of the run of
   c0d3a39.

.. figure:: lock_transient.png

   Phase error at the flop, VP and VMID of the step deck at typical and
   N = 15, twelve reference edges after a 370 ps step, in the run of c0d3a39
   (``python3 -m aaric.plots lock`` on its ``step`` folder).

.. figure:: phase_noise.png

   Phase noise at 750 MHz by source, an estimate from ``.noise`` and kicks,
   drawn by ``make plots`` from the ``model`` bench of the run of c0d3a39 at
   typical.

.. figure:: layout.png

   The drawn ring core, 47.2 by 219.43 µm, drawn by ``make plots`` from the
   core's GDS in the run of c0d3a39.

Not met or not built
--------------------

Every item below stands in ``signoff/pending``.

- **Bare speed** (``dco_bare_high``). Unmet at 1435.3 MHz against 1760 MHz at
  ss_125C_1v71, and kept as described under Frequency range and DCO.
- **Ring with resistance** (``ring_rc``). Unmet after four recorded attempts.
  Extracted with resistance, every cell on runs 12.3% (ss_125C_1v71) and
  15.8% (typical) below capacitance alone, against the 10% of the design
  review's fix (finding 31). A ring of the kit's own inverters loses 8.3% and
  10.1% through the same extraction, so the 10% lies at a kit gate's floor at
  typical, and the core loses 4.0 and 5.8 points more. The transistors'
  diffusion contacts hold a quarter of the core's loss, and the excess over a
  kit gate lies in the core's own drawing. The drawn core's rows, taken with
  capacitance alone, are optimistic by about that much.
- **Loop on the drawn core** (``layout``). The loop's benches still simulate
  the core's schematic with its wire estimates. The code sweep, the model,
  the band search's constants and the trim table are not refitted from the
  extracted core, and the dco, power, spur, static error and lock rows are not
  redone on it in CI.
- **N = 10 at ss and ff** (``loop_n10``). Not in CI, and met outside CI
  with the single transistor run that the ``loop`` bench ran before its two
  decks (Figures from runs outside CI).
- **N = 11 to 14** (``loop_n11_14``). Neither CI nor a make target runs the
  loop bench there. One run outside CI at typical and N = 12 (trim 6) read an
  agreement of 22.3% against the 20% of the rows at N = 10 and 15, and the
  cause is not found.
- **Small-signal bandwidth** (``small_signal``). The bandwidth and peaking
  rows come from a step fit, not from the transfer in lock (design review,
  finding 35).
- **DCO bench time step** (``dco_fmax_steps``). The every-cell-on figures
  read 0.83% (ss) and 0.98% (ff) low against converged runs.
- **CI time** (``ci_time``). The clean-clone sign-off takes longer than CI
  must keep, after twenty recorded attempts. The run of c0d3a39 took 50.1
  minutes and 280.3 CPU-minutes on 8 cores against 45 minutes and 240
  CPU-minutes, with used memory at a peak of 10.07 GB, under the 16 GB bound,
  and the run of be74dd4, with the same figures, 51.5 minutes and 286.9
  CPU-minutes.

Mismatch has been run on the output buffer alone. Two instances sharing one
bias block and the supply rejection of the DCO are later work.
