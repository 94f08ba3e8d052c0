Crossings of the operating range
================================

The three corners of the specification pair slow transistors with 1.71 V,
125 °C and high resistance and capacitance, and fast transistors with 1.89 V,
−40 °C and low resistance and capacitance. The range allows other
combinations, and some of them are harder on a block than any corner. We run
each block's shortest bench at three kinds of crossing, outside CI:

- slow and cold: ss, −40 °C, 1.71 V
- fast and hot at low supply: ff, 125 °C, 1.71 V
- passives against transistors: ss transistors with low resistance and
  capacitance, and ff transistors with high, each at its corner's supply and
  temperature

The first two are the corners ss_125C_1v71 and ff_n40C_1v89 with ``--at``.
Every figure here is from the schematic with the estimated wire loads, and
nothing is extracted.

Passives against transistors
----------------------------

A corner of signoff takes the process, ``res`` and ``cap`` as separate keys,
and for sky130 only requires ``res`` and ``cap`` to be both low or both high.
The process is free, so ss can be paired with low passives. ``--at`` sets
only the supply, the temperature and parameters, so the pairing needs its own
corner. The configuration ``tests/cases/crossings/dco_passives.toml``
includes the locked limits and adds the dco bench, the four DCO leaf cells in
``[library]`` and these corners:

.. code-block:: toml

   [[corner]]
   name = "ss_125C_1v71_rc_low"
   process = "ss"
   vdd = 1.71
   temp = 125
   res = "low"
   cap = "low"

   [[corner]]
   name = "ff_n40C_1v89_rc_high"
   process = "ff"
   vdd = 1.89
   temp = -40
   res = "high"
   cap = "high"

``signoff validate`` accepted it, and ``signoff sim`` ran it, with a header
that loads the ss FET parameters with the kit's ``res_low__cap_low`` section
(and ff with ``res_high__cap_high``). The committed configurations and the
lock were not touched. Such a run judges only the locked rows (``dco_low``,
``dco_high`` and ``fine_span``), because the coarse-step row is the project's
own, so the coarse step below was judged by hand against its 10 MHz.

Only three blocks contain kit passives: ``dco_core`` (its wire estimates are
MIM capacitors), ``chargepump`` and ``bias`` (poly resistors and MIM
capacitors). The divider, prescaler, buffer, PFD and sampling flop contain
none, so this crossing does not bear on them.

DCO core
--------

The dco bench plans its band window from a first sweep of six codes (failure
note "DCO bench could not measure the slow cold crossing", second part of the
fix). It was run once at each crossing and once at typical, one bench at a
time, on a machine shared with other ngspice jobs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Date
     - Bench time (s)
     - Rows
   * - typical (check of the planning)
     - ``signoff sim signoff/aaric.toml dco --corner tt_027C_1v80``
     - 2026-12-22
     - 443 (first sweep 41)
     - all met
   * - slow and cold
     - ``signoff sim signoff/aaric.toml dco --corner ss_125C_1v71 --at temp=-40``
     - 2026-12-22
     - 585 (first sweep 66)
     - all met
   * - fast and hot at low supply
     - ``signoff sim signoff/aaric.toml dco --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
     - 2026-12-22
     - 570 (first sweep 55)
     - all met
   * - ss with low passives
     - ``signoff sim tests/cases/crossings/dco_passives.toml dco --corner ss_125C_1v71_rc_low``
     - 2026-12-23
     - 750 (first sweep 79)
     - all met, coarse step by hand
   * - ff with high passives
     - ``signoff sim tests/cases/crossings/dco_passives.toml dco --corner ff_n40C_1v89_rc_high``
     - 2026-12-23
     - 524 (first sweep 52)
     - all met, coarse step by hand

Each command also had ``--out`` under ``build/crossings_work``. The Kdp and
power rows hold at typical only, and their figures at the crossings are given
for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow and cold
     - fast and hot, 1.71 V
     - ss, low passives
     - ff, high passives
   * - every cell off (MHz)
     - ≤ 475
     - 261.79
     - 177.82
     - 258.23
     - 193.85
     - 347.02
   * - every cell on (MHz)
     - ≥ 790
     - 1684.48
     - 1240.79
     - 1690.92
     - 1286.36
     - 2211.06
   * - fine span over the largest coarse step
     - ≥ 1.5
     - 2.152
     - 1.816
     - 2.479
     - 2.006
     - 2.255
   * - largest coarse step (MHz)
     - ≤ 10
     - 6.253
     - 4.664
     - 5.928
     - 4.678
     - 8.507
   * - Kdp at the fine-row code (GHz/V)
     - 0.3 to 0.6
     - 0.424
     - 0.358
     - 0.383
     - 0.329
     - 0.526
   * - power near 750 MHz (mW)
     - ≤ 10
     - 7.59
     - 6.47
     - 7.68
     - 7.03
     - 8.46
   * - band window (codes)
     -
     - 32 to 95
     - 60 to 147
     - 36 to 102
     - 58 to 142
     - 14 to 61
   * - fine-row code (MHz)
     -
     - 82 (748.9)
     - 129 (749.3)
     - 89 (747.8)
     - 125 (750.5)
     - 51 (752.2)

At every run the fine-row code was the measured code nearest 750 MHz, and
the planned curve was within 1% of every measured code of the window (0.13
to 0.98%, the largest with ff and high passives), against 1.3 to 2.9% for the
fitted period equation alone. Every window started between 451 and 460 MHz
and ended between 822 and 831 MHz.

The slow cold crossing is the hardest on the fine row (1.82 steps), because
the fine cell loses strength against the matrix cell at cold (β_fine over β
of 0.19 in the bench's fit, against 0.23 at typical). The passives move the
whole curve by about 3.5% and leave the fine span within 0.03 of its corner.
Low passives at ss raise every cell off by 3.6% and every cell on by 3.5%
over ss_125C_1v71, and high passives at ff lower them by 3.8% and 3.5% from
ff_n40C_1v89. The corner figures are those of the CI run of bf28f16 (187.04
and 1242.29 MHz, fine span 2.014, coarse step 4.49 MHz at ss, and 360.85 and
2291.24 MHz, 2.231 and 8.96 MHz at ff).

At typical, the planning was checked against the CI run of bf28f16. Every
cell off read the same 261.79 MHz, and every code measured in both runs
agreed within 0.05%. The fine row moved from code 83 (754.7 MHz) to code 82,
the code nearest 750 MHz, which moved the fine span from 2.146 to 2.152 and
Kdp from 0.4238 to 0.4241 GHz/V. The largest coarse step read 6.253 MHz
against 6.260. The two transients run one after the other, so the bench's
time grows by the first sweep less the share of code 0 that the main sweep
no longer carries. At typical the simulated time of the longest transient
went from 279.5 ns to 28.7 plus 265.3 ns, about 5% or 20 s more at the
1.5 s a simulated nanosecond of this run.

Other blocks
------------

The buffer and some of the bias and detector crossings were run earlier and
are recorded in the failure notes named below. The schematics of these
blocks have not changed since, and none of those runs was repeated. The
entries marked "below" are from the runs of section Divider, prescaler,
pump and detector.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Slow and cold
     - Fast and hot at low supply
     - Passives against transistors
     - Record
   * - buffer
     - buffer, no mismatch
     - duty 47.80% (45 to 55), met
     - duty 50.92%, met
     - no kit passives
     - "Buffer duty cycle below 45% at the slow cold crossing", recorded
       2026-12-21; the 1.26 µm column is a rerun by hand of signoff's decks
       on an edited netlist copy
   * - bias and charge pump
     - vmid
     - step 1.79 mV (≤ 5), enable 0.46 mV (≤ 10), offset −4.26 mV, met
     - step 3.16 mV, enable 0.61 mV, offset −1.91 mV, met
     - step 2.79 and 2.44 mV, every row met (below)
     - "VMID moved by the charge pump", section Results, recorded 2026-12-21
   * - PFD and sampling flop
     - offset
     - −3.8 to 0.1 ps (±50), met
     - −2.37 to 2.55 ps, met (below)
     - −8.16 to 3.88 and −11.69 to −1.14 ps, met (below), through the pump
       and bias in the bench
     - "VMID moved by the charge pump", section Results
   * - PFD and charge pump
     - pfd_pump
     - no rows, figures below
     - no rows, figures below
     - no rows, figures below
     - 2026-12-23, below
   * - divider
     - divider
     - every row met (below)
     - every row met (below)
     - no kit passives
     - 2026-12-23, below
   * - prescaler
     - prescaler
     - every row met (below)
     - every row met (below)
     - no kit passives
     - 2026-12-23, below

Neither failure note gives the date of its runs, so the dates above are
those of the commits that added them. The pending list says that the divider
and prescaler were run at the crossings, but no figure of those earlier runs
is recorded.

Divider, prescaler, pump and detector
-------------------------------------

The cases missing above were run once each on 2026-12-23 with the project's
benches, at most three ``signoff sim`` at once beside two or three ngspice
jobs of other work. Every command also had ``--out`` under
``build/crossings_blocks``, whose ``.out`` file of the same name holds the
printed figures and the wall time. The passive crossings use a second
configuration, ``tests/cases/crossings/detector_passives.toml``. It includes
the locked limits, lists ``pfd``, ``chargepump``, ``bbpd`` and ``bias`` in
``[library]``, and adds the two corners of section Passives against
transistors, the offset, pfd_pump and vmid benches as the project declares
them, and unchanged copies of the project's offset and vmid rows, so that
the run judges them. ``signoff validate`` accepted it, and the headers of its
runs load ``res_low__cap_low`` with the ss FET parameters and
``res_high__cap_high`` with ff.

Every row was met at every crossing, and no bench stopped or printed a
failed measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Command
     - ngspice (s)
     - Wall (s)
   * - divider
     - slow and cold
     - ``signoff sim signoff/aaric.toml divider --corner ss_125C_1v71 --at temp=-40``
     - 10.8 (last of 28 transients)
     - 330
   * - divider
     - fast and hot, 1.71 V
     - ``signoff sim signoff/aaric.toml divider --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
     - 7.6 (last of 37 transients)
     - 440
   * - prescaler
     - slow and cold
     - ``signoff sim signoff/aaric.toml prescaler --corner ss_125C_1v71 --at temp=-40``
     - 3.4 (last of 18 transients)
     - 73
   * - prescaler
     - fast and hot, 1.71 V
     - ``signoff sim signoff/aaric.toml prescaler --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
     - 3.0 (last of 26 transients)
     - 96
   * - pfd_pump
     - slow and cold
     - ``signoff sim signoff/aaric.toml pfd_pump --corner ss_125C_1v71 --at temp=-40``
     - 19.4
     - 23
   * - pfd_pump
     - fast and hot, 1.71 V
     - ``signoff sim signoff/aaric.toml pfd_pump --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
     - 17.1
     - 19
   * - pfd_pump
     - ss with low passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml pfd_pump --corner ss_125C_1v71_rc_low``
     - 17.1
     - 19
   * - pfd_pump
     - ff with high passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml pfd_pump --corner ff_n40C_1v89_rc_high``
     - 19.3
     - 23
   * - offset
     - fast and hot, 1.71 V
     - ``signoff sim signoff/aaric.toml offset --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71``
     - 52 (CPU)
     - 53
   * - offset
     - ss with low passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml offset --corner ss_125C_1v71_rc_low``
     - 58 (CPU)
     - 60
   * - offset
     - ff with high passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml offset --corner ff_n40C_1v89_rc_high``
     - 66 (CPU)
     - 67
   * - vmid
     - ss with low passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml vmid --corner ss_125C_1v71_rc_low``
     - 230.5
     - 235
   * - vmid
     - ff with high passives
     - ``signoff sim tests/cases/crossings/detector_passives.toml vmid --corner ff_n40C_1v89_rc_high``
     - 254.3
     - 259

The ngspice time of a deck bench is the "Total analysis time" that its
``rusage time`` prints at the end of ``run.log``. The divider and prescaler
decks reset the circuit before each transient of their frequency search, and
the count restarts with it, so their figure covers the last transient alone
and the wall time is the one to read for them. The offset bench's own decks
print no rusage, so its time is the ``cpu_s`` that it prints, the CPU time of
its three ngspice runs. Wall times include the netlisting and were taken on a
loaded machine.

Divider
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow and cold
     - Fast and hot, 1.71 V
   * - ratio at N = 10, 750 MHz
     - 9.99 to 10.01
     - 10, met
     - 10, met
   * - ratio at N = 15, 750 MHz
     - 14.99 to 15.01
     - 15, met
     - 15, met
   * - DIV duty at N = 15 (%)
     - 40 to 60
     - 46.565, met
     - 46.685, met
   * - highest counting input, N = 15 (MHz)
     -
     - 1700
     - 2850
   * - highest counting input, N = 10 (MHz)
     -
     - 2650
     - 4000
   * - ceiling taken by the deck (GHz)
     -
     - 1.2
     - 1.2
   * - highest over the ceiling
     - ≥ 1
     - 1.417, met
     - 2.375, met
   * - power at 750 MHz, N = 15 (mW)
     - ≤ 1.5 at typical
     - 0.064
     - 0.075

Slow and cold is the divider's harder crossing. Its highest counting input
is 1700 MHz (at N = 15), against 1850 MHz at ss_125C_1v71 (margin 1.54 in the
CI run of bf28f16), so the TSPC stages are slower at −40 °C than at 125 °C
at 1.71 V.
The search steps by 50 MHz at the end, so each highest frequency is a lower
bound within 50 MHz. The power row holds at typical only, and its figures are
given for reference.

Prescaler
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow and cold
     - Fast and hot, 1.71 V
   * - ratio at 750 MHz
     - 3.99 to 4.01
     - 4, met
     - 4, met
   * - ratio at the ceiling
     - 3.99 to 4.01
     - 4, met
     - 4, met
   * - CK4 duty at 750 MHz (%)
     - 45 to 55
     - 49.903, met
     - 50.202, met
   * - CK4 duty at the ceiling (%)
     - 45 to 55
     - 49.785, met
     - 50.286, met
   * - highest counting input (MHz)
     -
     - 2700
     - 4300
   * - ceiling taken by the deck (GHz)
     -
     - 1.2
     - 1.2
   * - highest over the ceiling
     - ≥ 1
     - 2.25, met
     - 3.583, met
   * - power at 750 MHz (mW)
     - ≤ 0.5 at typical
     - 0.028
     - 0.031

Both decks pick the ceiling from the supply that they read at the first time
point (1.2 GHz below 1.75 V, 2.0 GHz above 1.85 V, 1.6 GHz between), not
from the process letter that the rows name (1.2, 1.6 and 2.0 GHz at ss, tt
and ff). At slow and cold the two agree. At fast and hot with 1.71 V the
decks took 1.2 GHz where the rows' text gives 2.0 GHz for ff. Against 2.0 GHz
the divider's margin is 1.43 and the prescaler's 2.15, so both rows are met
either way. The prescaler's ratio and duty at the ceiling were measured at
1.2 GHz, though. Its search counted right at 2.0 GHz (every 200 MHz step from
400 MHz to 4.2 GHz passed), but no duty was taken there. The ring itself
reaches 1690.9 MHz with every cell on at this crossing and 1240.8 MHz at slow
and cold (section DCO core), both above the 1.2 GHz ceiling. Over those the
divider has 1.69 and 1.37, and the prescaler 2.54 and 2.18.

PFD and charge pump
~~~~~~~~~~~~~~~~~~~

The pfd_pump bench judges no row. Its currents are static, with VP held at
VMID and every trim bit equal.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow and cold
     - Fast and hot, 1.71 V
     - ss, low passives
     - ff, high passives
   * - UP, trim 0 (µA)
     - 18.93
     - 35.23
     - 28.67
     - 27.11
   * - DN, trim 0 (µA)
     - 19.22
     - 33.22
     - 27.67
     - 26.19
   * - UP, trim 15 (µA)
     - 141.69
     - 228.83
     - 201.22
     - 200.77
   * - DN, trim 15 (µA)
     - 149.64
     - 233.26
     - 208.05
     - 203.53
   * - UP over DN, trim 0 and 15 (%)
     - −1.5, −5.3
     - +6.1, −1.9
     - +3.6, −3.3
     - +3.5, −1.4
   * - reset overlap (ps)
     - 264.8
     - 180.5
     - 244.4
     - 160.9
   * - PFD and pump power (mW)
     - 0.310
     - 0.487
     - 0.429
     - 0.473
   * - bias power (mW)
     - 0.237
     - 0.340
     - 0.308
     - 0.336
   * - VMID after start-up, less VDD/2 (mV)
     - 0.11
     - 1.88
     - 1.84
     - −0.07
   * - VMID start-up to 1% of VDD/2 (ns)
     - 371
     - 180
     - 268
     - 275

At the two range crossings the UP and DN currents are further apart than at
the corners, where the failure note "UP and DN currents apart at low trim"
gives within 4.5% at trim 0 and 1.6% at trim 15, and "VMID moved by the
charge pump" 2.2% at trim 15 at typical. The widest are UP 6.1% high at
trim 0 at fast and hot, and UP 5.3% low at trim 15 at slow and cold. No row bounds this match. The offset row,
which takes the pump's zero from the net charge, holds at both crossings
(slow and cold in the earlier record). The bias start-up is slowest at slow
and cold (371 ns, against 314 ns at ss_125C_1v71 in the same note).

Detector and bias
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Fast and hot, 1.71 V
     - ss, low passives
     - ff, high passives
   * - detector zero offset, trims 0 and 15 (ps)
     - ±50
     - −2.37 and 2.55, met
     - −8.16 and 3.88, met
     - −11.69 and −1.14, met
   * - pump zero, trim 0 and 15 (ps)
     -
     - 8.36, 13.28
     - 4.55, 16.59
     - 11.53, 0.98
   * - flop decision flip (ps)
     -
     - 10.73
     - 12.71
     - 12.67
   * - flop resolve time (ps)
     -
     - 367
     - 603
     - 296
   * - VMID step (mV)
     - ≤ 5
     -
     - 2.79, met
     - 2.44, met
   * - VMID settling after a pump event (ns)
     - ≤ 10
     -
     - 2.10, met
     - 2.24, met
   * - VMID step at pump enable (mV)
     - ≤ 10
     -
     - 0.90, met
     - 0.34, met
   * - VMID settling after pump enable (ns)
     - ≤ 100
     -
     - 0, met
     - 0, met
   * - VMID offset from VDD/2 (mV)
     -
     -
     - −3.20
     - −1.74

The offset bench holds the PFD, pump, bias and sampling flop, so it carries
the kit passives of the pump and bias, and it was run at the passive
crossings as well, at about a minute a run. Its worst figure, −11.69 ps at ff
with high passives, compares with −9.71 ps at ff_n40C_1v89 in the CI run of
bf28f16. The passives move the VMID step the other way from the transistors:
low passives at ss raise it from 2.02 mV at ss_125C_1v71 to 2.79 mV, and high
passives at ff lower it from 3.51 mV at ff_n40C_1v89 to 2.44 mV (corner
figures from the failure note "VMID moved by the charge pump").

Not run
-------

- Passives against transistors combined with a temperature or supply
  crossing (for example ss, −40 °C, with low passives).
- The prescaler's duty at 2.0 GHz at the fast hot crossing, since the deck
  takes its ceiling from the supply.
- Mismatch at any crossing, the dco_sizing bench (its bare-speed row holds at
  ss_125C_1v71 only), and the settle and loop benches.
- Anything extracted. The DCO wire estimates stand in for the layout.
