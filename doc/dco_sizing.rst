DCO sizing
==========

The DCO core (``dco_core``) is a five-stage single-ended ring. Each stage
holds one main inverter, 51 tri-state matrix cells, two quarter-width fine
cells and one current-starved proportional cell, all driving the same stage
net, and an estimated wire load. The coarse code is a thermometer of M = 255
enables that fills the matrix row by row across the five stages, so the whole
8-bit coarse code is used. The fine row of ten cells fills the same way. Every
figure here is from the schematic with wire estimates unless it says bare.

Cells
-----

All devices are ``nfet_01v8`` and ``pfet_01v8`` at the kit's default junction
areas. Widths are in µm, and the length is 0.15 µm unless given.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices (N / P)
     - Reason
   * - ``dco_inv``
     - IN OUT VDD VSS
     - 4.4 / 6.6, two fingers
     - sets the stage current with the proportional cell, for β near 0.11
   * - ``dco_tristate``
     - IN OUT EN VDD VSS
     - signal 1.68 / 2.52, enable 3.36 / 5.04 at L = 0.7, local inverter
       0.42 / 0.63
     - 1.68 µm is four fine cells; the long enable pair sets the cell current
       for the coarse step
   * - ``dco_fine``
     - IN OUT EN VDD VSS
     - signal 0.42 / 0.63, enable 0.84 / 1.26 at L = 0.7, local inverter
       0.42 / 0.63
     - a quarter of the matrix cell at the kit's minimum width
   * - ``dco_prop``
     - IN OUT VP VDD VSS
     - signal 12 / 18, starvers 12 / 14, mirror 0.42 / 0.84 at L = 0.34,
       four fingers on the large devices
     - about 14% of the stage current at VP = VDD/2 near 750 MHz

The proportional cell needs no bias input beyond VP. Its nfet starver is gated
by VP directly, and a small mirror (11 µA at typical, 6 to 18 µA across the
corners) copies the same current into the gate of its pfet starver, so both
edges follow VP. The enable pair of the matrix and fine cells sits at the
rails at twice the signal width, and the cells make their own complement
enable.

``dco_core`` is hand-written SPICE (``spice/dco_core.spice``) over
``dco_row`` (``spice/dco_row.spice``), which holds the five cells of one
matrix row.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - OUT
     - out
     - output of stage 5 and input of stage 1, where the buffer is tapped
   * - VP
     - in
     - proportional input, rests at VDD/2
   * - VDD, VSS
     - supply
     -
   * - FEN0 … FEN9
     - in
     - FENj enables the fine cell of stage j mod 5 + 1 (two a stage)
   * - CEN0 … CEN254
     - in
     - CENk enables the matrix cell of row k/5 (integer part) at stage
       k mod 5 + 1, so a thermometer code fills row by row

The stage nets carry 60 fF of wire estimate each and OUT carries 75 fF, as
kit MIM capacitors so that they follow the capacitance corner. This assumes a
column of about 59 cell pitches of 3.4 µm and a stage net that runs its own
column and the next one on met2.

Derivation
----------

We sized from the period equation of "A comprehensive in-depth study of
tri-state inverter based DCO" (sections 2.4 and 4.1),
T = Tmax(1 − δ[X,Y]), with βQ = Tmax/Tmin − 1 and
β = N·ΔTmax/(Tmax − N·ΔTmax). The targets were:

- every cell off at most 450 MHz at ff_n40C_1v89
- every cell on at least 830 MHz at ss_125C_1v71 with wire estimates, and at
  least 1050 MHz bare
- a coarse step of at most 10 MHz at every corner within the bands used
- the fine row at least 1.5 coarse steps, and Kdp of 0.3 to 0.6 GHz/V at
  typical near 750 MHz

The main chain alone (five ``dco_inv`` in a ring with the wire estimates and
the buffer input on OUT) sets the corner spread:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main chain alone (MHz)
   * - ss_125C_1v71
     - 768
   * - tt_027C_1v80
     - 1050
   * - ff_n40C_1v89
     - 1435

The spread from ss to ff is 1.87, and the whole core shows about the same
(1.93 all-off, 1.84 all-on). This is less than the 2.6 that the architecture
(section DCO sizing) assumed, so the corners need less range. The first cut
with the architecture's numbers (45 rows, enable pair at minimum
length) was far too fast, with every cell off at 756 MHz at ff (failure note
"All-off frequency too high at the fast corner").

The speed of the cells, not the range, set the design:

- The coarse step is the current of one matrix cell over the stage
  capacitance. With cells this fast, a step under 10 MHz at ff needs about 70
  cells' worth of capacitance on each stage, whatever holds it.
- That capacitance is best spent as matrix rows, because rows add range. We
  took Q = 51, the most that an 8-bit coarse code can enable.
- β near 0.11 then fixes the main inverter at 4.4/6.6 µm. The proportional
  cell counts as part of the stage current at mid-rail.
- With the enable pair at minimum length the step at ff was still 10.2 MHz
  and more near 475 MHz. The enable pair now has L = 0.7 µm, which lowers the
  cell current without adding ring capacitance (failure note "Coarse step
  over 10 MHz at the fast corner").
- The fine cells are exactly a quarter of a matrix cell. With the narrow-width
  loss at 0.42 µm the fine row spans 2.0 to 2.2 times the largest coarse step,
  against 2.5 nominal.
- The proportional cell was sized for Kdp at typical and then widened in its
  signal pair, so that the starvers still set its current 150 mV above
  mid-rail (failure note "Proportional cell too weak, then compressed").

The fitted β is 0.109 to 0.113 across the corners, and βQ (Tmax/Tmin − 1 from
the all-off and all-on frequencies) is 5.4 at typical, a little above the 4.5
to 5 that the architecture expected. The effective Q of the fit is 47 to 49
rather than 51, because the frequency against code is slightly concave.

Results
-------

From ``signoff sim signoff/aaric.toml dco --corner CORNER`` (schematic, wire
estimates) and ``signoff sim signoff/aaric.toml dco_sizing --corner CORNER``
(main chain, bare core, proportional cell). The coarse step is the largest
step between neighbouring codes whose span meets 475 to 790 MHz, and the fine
span is measured at the band nearest 750 MHz. Kdp and power are at the band
nearest 750 MHz, with VP stepped ±100 mV for Kdp. The figures are from those
runs on the tree of 7157829 (2026-12-21), and the README gives those of the
latest clean-clone run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - every cell off (MHz)
     - 187.0
     - 261.8
     - 360.9
   * - every cell on (MHz)
     - 1242.3
     - 1684.8
     - 2291.6
   * - every cell off, bare (MHz)
     - 217.4
     - 301.4
     - 409.4
   * - every cell on, bare (MHz)
     - 1435.3
     - 1918.7
     - 2567.8
   * - βQ, from every matrix cell on and off
     - 5.60
     - 5.39
     - 5.31
   * - largest coarse step (MHz)
     - 4.49
     - 6.26
     - 8.96
   * - fine span over largest step
     - 2.01
     - 2.14
     - 2.24
   * - Kdp (GHz/V)
     - 0.316
     - 0.423
     - 0.551
   * - share of the proportional cells
     - 9.3%
     - 13.9%
     - 20.7%
   * - power near 750 MHz (mW)
     - 7.24
     - 7.59
     - 8.20
   * - fit: Tmax (ns), β, Q, β_fine
     - 5.294, 0.113, 49.0, 0.024
     - 3.748, 0.110, 47.9, 0.025
     - 2.712, 0.109, 47.3, 0.027

All three rows of the specification that the dco bench feeds (every cell off
at most 475 MHz, every cell on at least 790 MHz, fine span at least 1.5) are
met on the schematic at every corner. The share of the proportional cells is
the fall in frequency when VP is pulled to ground. It follows the threshold
voltage against VDD/2, so it is under 10% at ss and about 20% at ff. Over
±150 mV about VDD/2 the incremental Kdp (75 mV steps) stays within 11% of its
mean at tt, 10% at ss and 16% at ff, and it falls off most on the high side.

Constants of the logic
----------------------

``make dco-params`` generates two files from a run of the dco bench at the
three corners: the logic's DCO package (``rtl/aaric_dco_pkg.sv``), with the
code nearest 750 MHz, the codes a step of the band search's prediction and
the coarse step in fine cells of each band group, all at typical, and the
period equation of each corner for the logic bench's twin
(``tests/cases/logic/dco_corners.csv``). The dco bench reads both back and
compares them with its own sweep, computed by the generator's functions from
the table that the bench writes. The package is compared at typical alone,
because it holds typical values, and the twin's fit of the corner at every
corner. The project row ``dco_constants`` holds the worst departure, as a
share of its tolerance, at 1:

.. list-table::
   :header-rows: 1

   * - Constant
     - Corners
     - Tolerance
   * - ``CODES_PER_STEP``
     - typical
     - 2%
   * - ``BAND_750``
     - typical
     - 2 codes
   * - ``STEP_IN_FINE``, each band group
     - typical
     - 1/16 fine cell
   * - the twin's Tmax, β and Kdp
     - every corner
     - 2%
   * - the twin's β_fine
     - every corner
     - 5%

The twin's β_fine is fitted from the fine row's few codes, so it takes a
wider tolerance. Before the files were generated again it stood 7.8% (ss)
and 16% (ff) off the sweep. A run at a corner that the twin has no fit of, or at a fitted
corner's name with another supply or temperature (``--at``), prints no
figure, so the row fails there.

The first runs of the comparison found both files behind the sweep (failure
note "DCO constants of the logic behind the sweep"), and both were generated
again from them (``signoff sim signoff/aaric.toml dco --corner CORNER`` at each
corner on 74faec9, 2026-12-27). The committed constants are from those runs,
so the departures left are their rounding. The same command on c909e96, with
the new files, read the same tables and met the row at every corner
(2026-12-27). The 4.4-bit step of band group 0 is the largest departure, at
0.47 of its tolerance (4.220 fine cells measured against 4.25), and every
other is at most 0.31 of its own:

.. list-table::
   :header-rows: 1

   * - Constant
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - Tmax, β, Kdp
     - 0.000
     - 0.000
     - 0.000
   * - β_fine (compared since those runs, from the same tables)
     - 0.000
     - 0.000
     - 0.000
   * - ``CODES_PER_STEP``
     - 
     - 0.02 (44.331 against 44.3125)
     - 
   * - ``BAND_750``
     - 
     - 0 (83)
     - 
   * - ``STEP_IN_FINE``, worst group
     - 
     - 0.47 (group 0)
     - 
   * - the row's figure
     - 0.000
     - 0.473
     - 0.000

Power
-----

The core draws 7.59 mW at 748.9 MHz (coarse code 82) at tt_027C_1v80 on the
schematic, from the VDD of ``dco_core`` alone. The budget is 10 mW at 750 MHz
after extraction, so the drawn core may add about 30% to the stage
capacitance before it is over. Power goes with the total stage capacitance,
which the coarse step fixes at about 70 matrix cells a stage, so it can only
come down with slower cells or a larger step.

Bare speed against 1760 MHz
---------------------------

Every cell on at ss_125C_1v71 bare runs at 1435 MHz. This meets the 1050 MHz
target but not the 1760 MHz that follows from the worst extraction loss of
0.45, and it can't be met with an 8-bit coarse code. In the period equation
the top of the range is N(Q + 1/β) coarse steps (300 here, 254 measured at
ff), so a faster top end at the same step needs more rows.

A scratch parameterised copy of the cells, with an earlier proportional cell,
62 rows (a 9-bit coarse code, M = 310) and the enable pair at L = 0.3 µm,
reached 1813 MHz bare at ss. Its step at ff came to 9.9 MHz, which is about
10.4 MHz once scaled by the 5% that the copy reads low against the core, and
its power near 750 MHz at typical was 18% higher. Meeting 1760 MHz therefore
needs a 9-bit coarse code, a little more capacitance than that copy to hold
the step, and about a fifth more DCO power (about 9 mW on the schematic at
typical). The copy was not kept, and these figures are estimates.

Run time
--------

The dco bench sweeps 63 codes at ff, 80 at tt and 103 at ss. Most of them
are the band window, which holds every code from just below 475 MHz to just
above 790 MHz. As one transient on one thread, the sweep took 1124 s, 1332 s
and 1725 s of ngspice time (ff, tt, ss) in a whole sign-off run on a clean
clone of commit e776aac, with every other bench beside it, which came too close to the 30
minutes that a run may take (failure note "DCO bench close to its time-out and
the machine's memory in the whole sign-off run"). The codes are now split by
expected frequency into two transients that run side by side at one time
step, and save only the two vectors measured: ``signoff sim signoff/aaric.toml
dco --corner ss_125C_1v71,tt_027C_1v80,ff_n40C_1v89 -j 3`` took 842 s at ss,
704 s at tt and 616 s at ff, with 1666 s, 1358 s and 1175 s of ngspice time in
all.

The ring has 1630 MOSFETs. One 20 ns reference period at 750 MHz took 3 to 7
s of ngspice time at 50 steps a DCO cycle and 10 to 17 s at 200 steps, on top
of about 3 s to load the models (dco_sizing at all three corners, twice, with
the spread coming from the load of other jobs). Those two runs are no longer
part of the bench, which keeps the 0.1 ns run that loads the models.

Not run
-------

- Mismatch has not been run on the DCO. The dco bench has been run at the
  crossings of the range (slow and cold, fast and hot at low supply, and the
  passives against the transistors), where every dco row was met, and the
  note "Crossings of the operating range" (section DCO core) records those
  runs. The dco_sizing bench was not run at them.
- Nothing here is extracted. The wire estimates go when the core is drawn.
- The share and linearity of the proportional cells come from the dco_sizing
  bench only, and no row holds them.
