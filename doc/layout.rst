The drawn ring core
===================

``layout/dco_core.tcl`` draws ``dco_core`` in Magic for the SKY130 kit:
the five main inverters, the 255 cells of the tri-state matrix, the ten fine
cells and the five proportional cells. The enables' decoding stays in the
logic. ``make layout`` writes ``build/layout/dco_core.gds`` and the core's
schematic for LVS, ``build/layout/dco_core.spice`` (``spice/dco_core.spice``
with its rows and leaf cells, without the wire estimates);
``make build/layout/dco_slice.gds`` draws one column alone, the stage slice.
``signoff/dco_core.toml`` signs the core off alone: the kit's DRC decks,
LVS, extraction of capacitance, and the ring bench at the three corners.

The figures below are from ``signoff run signoff/dco_core.toml`` in the
clean-clone run of ``.ci/run`` of d929f1e on 2026-12-25 (logs in
``build/signoff/dco_core``), which ended in SIGNOFF PASS, and from the
extracted netlist that that run simulated at typical; a run of the same
configuration on the working tree that became 4dd0596 read the same
figures.

Floor plan
----------

One column a stage, 7.6 um apart, each 206 um tall. From the bottom, a
column holds the proportional cell (15.45 um), the main inverter (8.05 um),
a row with the two fine cells and 26 rows with the 51 matrix cells, two a
row and one in the last (6.75 um a row). The two cells of a row face each
other and share their output diffusion. Each cell is a PMOS strip over an
NMOS strip with the gates vertical, as in a standard cell, and its enable
inverter at the outer end. Rows are mirrored in turn so that neighbours
share a supply rail: metal1, 0.48 um, across the whole array, with a tap
strip under it, fed at both ends from vertical metal2 straps. The core is
44.4 by 211.2 um with its straps, pins and jumpers; signoff's figure
``dco_core.area_um2`` is 9375.1 um².

Every device has the schematic's width and length; where the schematic has
one wide device, the layout has fingers of the strip's width, which LVS
merges:

=====================  ==========================================================
Cell                   Drawn
=====================  ==========================================================
matrix cell            enable pairs 2 x 2.52 um (P, L 0.7) and 2 x 1.68 um (N,
                       L 0.7); signal pair 2.52 / 1.68 um; inverter 0.63 / 0.42
fine cell              the same at a quarter: 2 x 0.63 and 2 x 0.42 um enable
                       fingers, signal pair 0.63 / 0.42 um
main inverter          P 2 x 3.3 um, N 2 x 2.2 um, sharing OUT
proportional cell      M4 (VP) and M3 (IN) four fingers of 3.0 um in one NMOS
                       strip; M2 (IN) four of 4.5 um and M1 (pbias) four of
                       3.5 um in two PMOS strips; M6 and M5 beside them
=====================  ==========================================================

Stage nets
----------

Each column carries two stage nets as vertical metal2 spines, 1.2 um wide:
the net it drives (at its centre line) and the net it reads (1.5 um to the
right). A cell reaches them on li and metal1 through one via1 each. Metal3
jumpers, 0.8 um wide, above the array join each column's driving spine to
the next column's reading spine, and the last column's to the first. So a
stage net runs the height of two columns and one jumper, in metal2 and
metal3; OUT is the last column's net.

Extraction here is of capacitance only (Tool notes for AARIC, ngspice), so the ring
bench's post script, ``benches/ring_wire.py``, measures each net on the
drawn GDS: the path from the far end of one spine to the far end of the
other, at the corner's sheet resistance from the kit's resistance files
(metal2 0.139, 0.125 and 0.111 ohm/sq at res high, typical and low). It
bounds the resistance between any driver of the net and any load. Vias are
not counted. At ss_125C_1v71 (res high):

=======  ============================  =====================  ===========
Net      metal2 spines                 metal3 jumper          path (ohm)
=======  ============================  =====================  ===========
stage1   2 x 206.3 um x 1.2 um, 23.9   9.1 x 0.8 um, 0.61     48.4
stage2   2 x 207.6 um x 1.2 um, 24.0   9.1 x 0.8 um, 0.61     48.7
stage3   2 x 206.3 um x 1.2 um, 23.9   9.1 x 0.8 um, 0.61     48.4
stage4   2 x 207.6 um x 1.2 um, 24.0   9.1 x 0.8 um, 0.61     48.7
OUT      2 x 208.8 um x 1.2 um, 24.2   28.9 x 0.8 um, 1.93    50.3
=======  ============================  =====================  ===========

The worst path is 50.29 ohm at ss, 45.19 at typical and 40.09 at ff, under
the 60 ohm of the project's row ``stage_net_resistance``, which the design
review (finding 15) set as the resistance whose distributed delay with about
190 fF of gates stays under 5% of the 127 ps stage delay at 790 MHz: 50.29 ohm x
190 fF / 2 is 4.8 ps, 3.8%. Counting the whole load of a net instead, about
575 fF with the drawn wire (below), the same product is 14.5 ps, 11%; that
is a bound, since the drivers lie along the same spines as the loads. The
row bounds the resistance; the delay that it adds is not simulated.

The extracted netlist at typical holds 12,082 capacitors. On each stage net
they sum to 185.3 to 213.8 fF: 31 to 60 fF to the enables (the metal3 tracks
that cross the spines), 55 to 58 fF to the neighbouring stage nets, 46 to
48 fF to the supplies and about 50 fF to the cells' own source and enable
nodes. That is the 200 fF a net that the sizing budgeted, against about
60 fF of the schematic's wire estimates.

Extraction factor
-----------------

The ring bench (``benches/ring.sp``) runs the extracted core with every cell
on, VP at mid-rail and the buffer's input pair on OUT:

==========================  ============  ============  ============
                            ss_125C_1v71  tt_027C_1v80  ff_n40C_1v89
==========================  ============  ============  ============
extracted (MHz)             1065.2        1420.3        1912.1
schematic, no wire (MHz)    1435.3        1916          --
schematic, estimates (MHz)  1237.7        1669.7        2280.6
k against no wire           0.742         0.741         --
k against the estimates     0.861         0.851         0.838
power, every cell on (mW)   11.88         17.00         24.84
==========================  ============  ============  ============

The schematic with no wire at ss is the ``dco_sizing`` bench's figure and
with the estimates the ``dco`` bench's, both from the clean-clone run that
the README names; the one at typical with no wire is a run of the ring deck
on the schematic here, outside the project's benches, on 2026-12-25 (ngspice
by hand, enables on their own source). The power is of the
core and the buffer's input pair.

The measured k of 0.74 lies inside the 0.45 to 0.8 that the plan allowed
for, near its upper end. Every cell on at ss runs at 1065 MHz extracted,
35% above the 790 MHz of ``ring_high`` and 28% above the 830 MHz below
which the core would be resized, so the cells are not resized for speed.
At the same frequency the switched capacitance of a stage net rises from
about 435 fF (375 of devices, estimated from the frequencies with and
without the wire estimates at ss, and 60 of estimate) to about 575 fF, so
the core's power near 750 MHz could rise by up to a third from the
schematic's 7.64 mW, against the row's 10 mW. The code sweep of the
extracted core, run outside CI (below), read 9.25 mW, 21% more; in CI the
loop's benches still simulate the core's schematic with its wire estimates
(``signoff/pending``, row ``layout``).

The stage slice
---------------

``make build/layout/dco_slice.gds`` draws one column of the core with its
two spines as ports IN and OUT, 2 enable tracks a row. It was drawn and
compared first: netgen against a schematic of one column (51 matrix cells,
2 fine cells, the main inverter and the proportional cell between IN and
OUT), written for the comparison outside the project, matched uniquely,
with only its port names left unlabelled as ports. The slice was not
simulated; the extraction factor above is from the whole core, which is
five such columns side by side, so that the crossing enable tracks and the
jumpers are in it.

Attempts
--------

1. The first drawing had 0.8 um spines. By hand, 2 x 206 um of metal2 at
   0.125 ohm/sq is 64 ohm end to end at typical, over the 60 ohm row, so
   the spines were widened to 1.2 um before the first run of the bench.
   This is the drawing above.

The code sweep on the extracted core, outside CI
------------------------------------------------

The ``dco`` bench was run on the extracted core at the three corners, and the
``loop`` bench at typical and N = 15, outside CI, each with ``signoff sim
signoff/aaric.toml BENCH --corner CORNER`` on 2026-12-25 on a copy of commit
2fd77ba with two changes that are not committed: ``dco_core`` listed with
its layout in ``signoff/aaric.toml`` (for those two benches), and the DCO
priors' ``Tmax`` in ``aaric/dco.py`` made 1.3 times slower, since the first
runs with the schematic's priors planned windows too short for the slower
ring (``Code(coarse=255, fine=0)``: one whole cycle in its window, two
needed). The rows of the schematic, from the clean-clone run that the README
names, are beside them:

=================================  ====================  ====================  ====================
Figure (row limit)                 ss_125C_1v71          tt_027C_1v80          ff_n40C_1v89
=================================  ====================  ====================  ====================
every cell off (<= 475 MHz)        160.25 (187.0)        220.52 (261.7)        300.36 (360.5)
every cell on (>= 790 MHz)         1064.5 (1237.7)       1415.4 (1669.7)       1905.7 (2280.6)
fine span / coarse step (>= 1.5)   2.051 (1.982)         2.027 (2.111)         2.287 (2.237)
largest coarse step (<= 10 MHz)    3.741 (4.51)          5.451 (6.31)          7.315 (9.04)
Kdp near 750 MHz (0.3 to 0.6)      0.2591                0.3437 (0.420)        0.4427
power near 750 MHz (<= 10 mW)      8.553                 9.251 (7.64)          10.248
bench CPU time (s)                 2179                  1684                  1337
=================================  ====================  ====================  ====================

Kdp and the power are rows at typical alone; there both hold on the
extracted core, the power at 9.25 mW, 21% above the schematic's and 7.5%
under the row. At ss the oscillator gain falls to 0.259 GHz/V and at ff the
power rises to 10.25 mW; neither is a row there, but the trims at ss must
make up a gain about a fifth lower (design review, finding 29). The code
nearest 750 MHz at typical moves from 82 to 110. The cells are not resized
on these figures.

The loop bench at typical and N = 15 on the same copy, with the present
band constants and trim table (code 109 near 750 MHz, trim 8), met every
row that it prints: 94 locked cycles in the settling run, 10 of 22 in the
transistor run, 368.8 ps at the first full pump edge, static error 13.4 ps,
worst spur -45.0 dBc, 10.246 mW for the analog blocks and divider (8.56 on
the schematic at trim 7), and an agreement of 5.3% (transistors 0.2134 a
cycle, model 0.2027). It took 2909 s of CPU, 1.7 times the 1724 s of its
run on the schematic in the clean-clone run of d929f1e, with 99.5 s of ngspice a reference period in the
transistor run. Each deck that holds the extracted core runs slower, and
the loop's four runs in CI would grow to about 190 CPU-minutes
(``signoff/pending``, ``ci_time``). The capacitors are not the cause: with
every coupling to a quiet net (the supplies, VP and the enables) moved to
ground and the rest kept, 12,082 capacitors became 4,360 with every
femtofarad kept, and the ring deck at typical over 6 ns ran at 1418.4 MHz
in 120 s against 1420.9 MHz in 110 s with the full extraction (ngspice by
hand, 2026-12-25, outside the project's benches). The drawn fingers give
the extracted core 2,230 transistors against the schematic's 1,630.

On the same copy, after ``python3 -m aaric.twin`` regenerated the DCO
package from those three dco runs (code 110 nearest 750 MHz at typical,
45.97 codes a step) and with ``dco_core`` listed for the ``model`` bench as
well, ``make trims`` ran the model bench at the three corners on the
extracted core (11.2 minutes, 50.9 CPU-minutes of user time). With the
present trim table it met every model row: bandwidth after trim 2.410,
2.594 and 2.847 MHz at N = 10 and 2.241, 2.556 and 2.723 MHz at N = 15 (ss,
tt, ff), peaking at most 1.102 dB, lock in at most 13.048 us, fout/4 peak at
most 193.1 MHz, and the jitter estimate 4.17 ps rms at typical. From its
fits ``aaric/trims.py`` gave the table 32'hddda_9767 (trims 7, 6, 7, 9, 10,
13, 13 and 13 by band group, group 0 first) against the committed
32'haaaa_8768: at ss and N = 15 the band moves to code 164 and needs trim
13, where trim 15 gives only 1.13 times its current (design review,
finding 29). Neither package is committed; the loop's move to the drawn
core regenerates both in the product.

Not in this note: the loop on the extracted core in CI, and the model, the
band search's constants and the trim table refitted from its code sweep in
the product.

The ring deck's enables
-----------------------

With its 265 enable ports tied to the supply node vdd, the ring deck ran
the schematic at 905 MHz at typical instead of 1916 MHz with the enables on
a source of their own. ngspice 45 puts braces around a parameter's name that
stands past the 99th node of a subcircuit call, and signoff's header defines
vdd as a parameter. From the 100th node on (CEN85 to CEN254) the enables
were therefore a separate, floating node named {vdd}, and 170 matrix cells
stayed tri-stated. The deck's uic start hides that node, while a plain start
reports a singular matrix at {vdd} (Tool notes for AARIC, ngspice).

The deck drives the enables from their own source. ``tests/test_deck_nodes.py``
checks every deck that the project keeps or writes for a node past the 99th
of a call that is named like a parameter of signoff's header or of the deck.
