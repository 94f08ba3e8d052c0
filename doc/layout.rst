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
LVS, extraction of capacitance, the ring bench at the three corners and the
two wire rows that its post script prints.

The figures below are from ``signoff run signoff/dco_core.toml`` on the
tree of f2f5328 on 2026-12-26 (logs in ``build/signoff/dco_core``), which
ended in SIGNOFF PASS, and from the configuration that ``make ring-rc``
writes, run on the same tree with ``signoff sim``. The clean-clone run that
the README names holds the same drawing and read the same figures. The floor
of a kit gate and the diffusion contacts' share (The resistance measured)
are from runs on the tree of b3cdbd6, which holds the same drawing, on
2026-12-27.

Floor plan
----------

One column a stage, 7.6 um apart. From the bottom, a column holds the
proportional cell (15.45 um), the main inverter (8.85 um), a row with the
two fine cells and 26 rows with the 51 matrix cells, two a row and one in
the last (6.75 um a row). The two cells of a row face each other and share
their output diffusion. Each cell is a PMOS strip over an NMOS strip with
the gates vertical, as in a standard cell, and its enable inverter at the
outer end. Rows are mirrored in turn so that neighbours share a supply rail
(metal1, 0.48 um, across the whole array, with a tap strip under it). Above
matrix rows 5, 11, 17 and 23, counted from the bottom, the shared VSS rail is split into two with a
1.0 um channel between them, free of enable tracks, for the stage nets'
joints. The core is 47.2 by 219.43 um with its straps, supply ring, pins and
joints; signoff's figure ``dco_core.area_um2`` is 10357 um².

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
main inverter          P 2 x 3.3 um, N 2 x 2.2 um, sharing OUT; gates fed from
                       a poly bar at each end, sources and drains on metal1
proportional cell      M4 (VP) and M3 (IN) four fingers of 3.0 um in one NMOS
                       strip; M2 (IN) four of 4.5 um and M1 (pbias) four of
                       3.5 um in two PMOS strips; M6 and M5 beside them
=====================  ==========================================================

Stage nets
----------

Each column carries two stage nets as vertical metal2 spines, 1.2 um wide
and 211.25 um tall: the net it drives (OUT spine, at its centre line) and the
net it reads (IN spine, 1.5 um to the left). A cell reaches them on li and
metal1 through one via1 each. The main inverter, which drives its net from
the foot of the column, reaches its spine through a column of 20 via1 cuts
over 23 mcon cuts along its drains, because every other cell's charge on the
net passes through it when it is the only cell on.

Joints join each column's OUT spine to the next column's IN spine at six
heights: beside the main inverters (20.2 um), in the four channels (65.3,
106.8, 148.3 and 189.8 um) and above the array (211.75 um). They are at
most 45.1 um apart, about a fifth of the spine. With the IN spine on the
left, a stage net spans 6.1 um and its neighbours' spans do not overlap, so
the joints of stage1 to stage4 share one metal3 lane, 1.0 um wide, at each
height. OUT runs from the last column to the first over the others on a
metal4 lane, with a metal3 pad on each spine. Each joint lands on a spine
through a via2 array of 2 x 2 cuts (1.0 by 0.8 um), and OUT's pads go up
through a via3 array of 2 x 2 cuts.

Extraction here is of capacitance only (Tool notes for AARIC, ngspice), so
the ring bench's post script, ``benches/ring_wire.py``, measures the nets on
the drawn GDS. It traces each net from its label through metal2 to metal4
and the cuts between them, and solves the resistor network of the drawn
rectangles at the corner's sheet resistance, with each via array a
resistor of the kit's value a cut divided by the cuts counted in the GDS.
It prints the worst path between any driving and any reading via1, and the
lag: the Elmore delay of the drawn metal above via1, from the main
inverter's via1 cuts to the farthest reading via1. For the delay the net's
extracted capacitance is spread over its metal by area and the devices' gate
and junction capacitance (zero-bias estimates from the kit's model cards)
sits behind each cell's via1, with every cell's gate counted and the main
inverter alone driving, so the figure is the most that the drawn metal adds
at any code. It is not a bound on the net's delay. The li, the diffusion
contacts, the diffusion and the gate poly below each via1 are not in it, and
the stage nets' resistors at 1 milliohm moved the ring by 5.86 ps a
transition at ss on attempt 4 (The resistance measured), more than the
5.30 ps of OUT below. At ss_125C_1v71 (res high):

=======  ===========  ==========  =========  ==========  ==========  =========
Net      wire (fF)    gates (fF)  junctions  worst path  lag (ps)    of 133 ps
                                  (fF)       (ohm)
=======  ===========  ==========  =========  ==========  ==========  =========
stage1   231.4        376.4       100.5      13.99       4.56        3.42%
stage2   218.9        376.4       100.5      13.99       4.48        3.36%
stage3   208.4        376.4       100.5      13.99       4.42        3.31%
stage4   200.3        376.4       100.5      13.99       4.36        3.27%
OUT      247.0        376.4       100.5      15.14       5.30        3.98%
=======  ===========  ==========  =========  ==========  ==========  =========

The two project rows hold at the three corners:

==============================  =====  ============  ============  ============
Row                             Limit  ss_125C_1v71  tt_027C_1v80  ff_n40C_1v89
==============================  =====  ============  ============  ============
``stage_net_resistance`` (ohm)  <= 60  15.14         13.01         11.11
``stage_net_lag`` (%)           <= 5   3.976         3.126         2.572
==============================  =====  ============  ============  ============

The wire on a stage net is 200 to 247 fF, against the 200 fF a net that the
sizing budgeted: the enable tracks that cross the spines, the neighbouring
nets, the supplies and the cells' own nodes. OUT, whose metal4 lanes cross
the whole array six times, carries the most.

Supplies
--------

VDD and VSS are fed from vertical metal2 straps, 2.0 um wide, at both edges
of the array: VSS outermost, 1.4 um in from the edge, and VDD 2.4 um inside
it. Every rail lands on the straps of its net through a via1 array of five
cuts at each end. Each strap is pinned at both ends, so the core has four
VDD and four VSS pins, at its top and bottom corners. A metal4 strap lies
over each metal2 strap and is joined to it through via2 and via3 arrays of
eight cuts wherever metal3 is free at the edges: in the proportional cells'
row, in the four channels and on the inverter row's buses. Metal4 buses
across the top and the bottom join the two straps of each net, so each
supply is one ring around the array.

The main inverters, which draw most of their stages' current, sit on the
rails at 15.45 um (VDD) and 24.3 um (VSS). A metal3 bus, 1.5 um wide, runs
along each of these two rails across the whole core. Each column drops it
to its rail through nine via1 cuts and twenty via2 cuts in the metal2
between its OUT spine and the next column's IN spine, and the bus lands on
the straps at both edges.

The level above should join each supply at its pins at both edges, and
should at least join one of them. Signoff's extraction with resistance
makes one pin of each net the port, VSS and VDD at the bottom of the right
straps, so the ring bench extracted with resistance (below) feeds the core
at those two pins alone, and the rest of the current reaches the array
through the metal4 ring.

With every cell on at ss_125C_1v71 the core draws 6.92 mA (11.837 mW at
1.71 V). By hand, the metal from a pin to the main inverters' rails drops
less than 3 mV: each edge's metal2 and metal4 straps in parallel are about
4.2 ohm end to end at res high, the bus along a rail 1.7 ohm, and each
column's drop to its rail about 1.6 ohm. Solved as a resistor network (by
hand, 2026-12-26, on the netlist of the run below), 413 nodes of VSS lie
within 12.9 ohm of its port and 347 of VDD within 20 ohm, most of it in the
0.48 um metal1 rails of the matrix rows, which each carry about a
twenty-seventh of the current; the other nodes, in the taps' diffusion and
the well, lie 100 ohm or more away. The transistors' own terminals lie 95 to 589 ohm (VSS) and 48 to 669 ohm (VDD)
from the port, behind their diffusion contacts (185 ohm a cut for ndiff and
585 ohm for pdiff, Magic's values at every corner) and the diffusion
itself. We
measured the average drop at the main inverters' source terminals on the
core extracted with resistance, every cell on at ss (the ring deck with an
average of each terminal's voltage from rising edge 3 to 9, ngspice by hand,
2026-12-26): 11.0 to 15.2 mV on VDD and 11.7 to 15.4 mV on VSS at the ten
terminals of each, diffusion contacts included, under the 18 mV that is 1%
of the supply. Before the buses and the ring (attempt 4 below) VSS read 19.3
to 23.2 mV there.

The resistance measured
-----------------------

``make ring-rc`` (outside CI) writes a copy of ``signoff/dco_core.toml``
into ``build/ring_rc`` with ``parasitics = "rc"``, without the post script
and the project rows, which read a capacitance-only netlist, and with a
time-out of 120 minutes, since each deck with resistance runs for more than
20. It runs the ring bench on the core so extracted at ss and typical,
beside the same bench on capacitance alone. Every cell on, with each
drawing's capacitance-only figure from its own ``signoff run``:

=================================  =======  =======  ======  =======  =======  ======
Drawing                            ss C     ss RC    loss    tt C     tt RC    loss
                                   (MHz)    (MHz)            (MHz)    (MHz)
=================================  =======  =======  ======  =======  =======  ======
earlier, jumper above the array    1065.2   824.2    22.6%   1420.3   1023.7   27.9%
joints (attempt 4)                 1034.87  878.57   15.1%   1378.81  1114.01  19.2%
main inverter's gates (5)          1031.04  883.12   14.3%   1373.62  1120.94  18.4%
inverter-row buses (6)             1028.26  886.03   13.8%   1369.79  1126.68  17.7%
supply ring (7, this drawing)      1026.62  900.20   12.3%   1367.55  1151.23  15.8%
=================================  =======  =======  ======  =======  =======  ======

The earlier drawing's figures are the design review's (finding 31). The
others are from runs on 2026-12-26, each drawing at its own commit or
working tree (attempts below). Run again on the tree of b3cdbd6 on
2026-12-27 (25.3 minutes, 48.4 CPU-minutes for the four decks), ``make
ring-rc`` read the same capacitance-only figures and 900.33 and 1151.43 MHz
with resistance. Magic numbers the nodes of its resistance network
differently from one run to the next, and the figures moved by 0.01 to
0.02% between the two runs. Extracted with resistance, every cell on still runs 12.3% below
capacitance alone at ss and 15.8% at typical, over the 10% of the design
review's fix (finding 31), and 14% above ``ring_high`` at ss. The loop's
figures, taken with capacitance alone, are optimistic by about that much.

The floor of a kit gate
~~~~~~~~~~~~~~~~~~~~~~~

``make ring-floor`` (outside CI) draws ``kit_ring`` with
``layout/kit_ring.tcl``: seven sky130_fd_sc_hd__inv_2 of the kit in a ring,
abutted in one row between two sky130_fd_sc_hd__tapvpwrvgnd_1, 10.58 by
2.72 um. Each Y reaches the next A on a li jumper, 0.25 um wide and
1.21 um long, through the gap that the cell leaves between its supply
contacts. The wrap from the last Y to the first A runs on metal1, 0.23 by
9.03 um, through one mcon at each end. Each stage drives the next input and
its own wiring alone, 1.1 fF of wire a stage and 2.35 fF on OUT, which
carries the wrap. The target writes a copy of ``signoff/dco_core.toml`` for
that cell with ``benches/kit_ring.sp`` (the period over rising edges 3 to
9, as in the ring bench, at steps of 1.25 ps) and runs it through signoff's
extraction with capacitance alone and with ``parasitics = "rc"``. The cell
passes signoff's DRC and LVS (``signoff run`` with ``--only drc,lvs``).

The diffusion contacts
~~~~~~~~~~~~~~~~~~~~~~

Magic gives each diffusion contact one resistor, its value a cut (185 ohm
for ndiff and 585 ohm for pdiff in the extraction style that signoff uses at
every corner) divided by the cuts it counts, between a node on the diffusion
and a node on the li at the contact's centre. It merges that resistor in
series with the li as far as the next branch. Signoff's netlist is Magic's
network reduced onto fewer nodes: eliminating every other node by the
star-mesh transformation gives each of the netlist's 35,021 resistors from
Magic's own output (``flat.spice`` beside ``flat.res.ext`` in the run's
``cells/dco_core/rc`` folder) within 5e-6. The diffusion-side node of most
contacts is not kept, so in the netlist a contact is spread over the
resistors from its li node to the transistors' terminals (named
``NET__labelKxtN``) and between the terminals themselves. No resistor of
the netlist is a contact alone.

The contacts were therefore set where they are still resistors. Signoff's
flattened GDS of the ``make ring-rc`` run above was extracted again by
Magic with signoff's own script for it (``extract.tcl`` in the same folder)
and a copy of the kit's tech file in which the diffusion contacts (ndc and
pdc, with the ndic, pdic and mv types) are 1 milliohm a cut and the taps'
contacts (nsc and psc) are unchanged. The nodes of the two networks were
matched from the device pins outward, since Magic numbers them differently
from run to run, and the new network was reduced onto the netlist's nodes.
In the copy, 2,685 of Magic's 37,154 resistors hold a diffusion contact (42
of 271 in ``kit_ring``, six contacts an inverter), 24,835 of the netlist's
35,021 resistors change, and the capacitors and devices are as signoff wrote
them. With the tech file unchanged the same steps give back the netlist
within 1e-4 in every resistor. Each copy was run with the deck that signoff
wrote for that run and corner, ngspice -b on one thread with the start file
of ``aaric/ngspice.py`` (by hand, 2026-12-27). On ``kit_ring`` the copy with
the tech file unchanged read 1425.14 and 1841.06 MHz, signoff's own figures.
The core's two decks took 1,422 s (ss) and 1,562 s (typical) of CPU.

=================================  ============  ======  ============  ======
Ring (MHz)                         ss_125C_1v71  loss    tt_027C_1v80  loss
=================================  ============  ======  ============  ======
dco_core, capacitance alone        1026.62               1367.55
dco_core, with resistance          900.33        12.3%   1151.43       15.8%
dco_core, contacts at 1 milliohm   932.39        9.2%    1204.21       11.9%
kit_ring, capacitance alone        1554.51               2046.80
kit_ring, with resistance          1425.14       8.3%    1841.06       10.1%
kit_ring, contacts at 1 milliohm   1491.16       4.1%    1945.44       5.0%
=================================  ============  ======  ============  ======

A kit gate loses 8.3% at ss and 10.1% at typical through the same
extraction, so the 10% of the design review's fix lies at the floor at
typical. Its diffusion contacts hold half of that (51% at both corners),
and the rest lies in its li, diffusion and gate poly. In the core the
contacts hold a quarter of the loss (25% at ss, 24% at typical), 3.8 ps a
transition at both corners. They cost it 3.1 and 3.9 points, against 4.2
and 5.1 in the kit gate.

The core's remaining loss is not within what a kit gate loses. It loses 4.0
points more than ``kit_ring`` at ss and 5.8 more at typical, and with the
contacts of both at 1 milliohm, 5.1 and 7.0 points more. That excess lies
in the core's own drawing and was not taken apart on this drawing. On
attempt 4 it lay mostly in the supplies and the stage nets (below), and
attempts 5 to 7 redrew the supplies.

Magic extracts once for every corner with its typical contact values, while
the kit's values at res high are 296.1 ohm (rcn) and 789 ohm (rcp). Both
rings are extracted the same way, so the comparison holds, but at ss both
losses are under-counted.

Attempt 4's nets
~~~~~~~~~~~~~~~~

We found which nets hold the rest on the netlists of attempt 4, each run
again with one group's resistors set to 1 milliohm in a copy (ngspice by hand,
2026-12-26):

=======================================  ============  ============
Resistors at 1 milliohm                  ss_125C_1v71  tt_027C_1v80
=======================================  ============  ============
none (attempt 4 with resistance)         878.57        1114.01
stage1 to stage4 and OUT (2,878)         926.27        1190.82
VDD and VSS, with the wells (26,346)     958.73        1244.38
=======================================  ============  ============

The runs of the remaining 5,010 resistors (the enables, VP and the cells'
inner nodes) were stopped after 52 and 48 minutes of CPU without a figure.
Each group holds every resistor of its nets, the contacts and the cells'
li, diffusion and poly on them included. The supply group held the most: at
1 milliohm it raised the speed by 9.1% at ss and 11.7% at typical. Attempts
5 to 7, mostly on the supplies, cut the loss by 2.8 and 3.4 points. The
stage nets at 1 milliohm raised the speed by 5.4% at ss and 6.9% at
typical, 5.86 ps a transition at ss. That is more than the lag row's
5.30 ps, which holds the drawn metal above via1 alone. Cutting the rest
would take more contacts or wider strips in every cell, at more
capacitance: metal1 over the matrix cells' shared drains, tried, cost 3.1%
of the capacitance-only speed by its coupling to the cells' gates and
sources.

Extraction factor
-----------------

The ring bench (``benches/ring.sp``) runs the extracted core with every cell
on, VP at mid-rail and the buffer's input pair on OUT:

==========================  ============  ============  ============
                            ss_125C_1v71  tt_027C_1v80  ff_n40C_1v89
==========================  ============  ============  ============
extracted (MHz)             1026.62       1367.55       1840.69
schematic, no wire (MHz)    1435.3        1916          --
schematic, estimates (MHz)  1237.7        1669.7        2280.6
k against no wire           0.715         0.714         --
k against the estimates     0.829         0.819         0.807
power, every cell on (mW)   11.837        16.932        24.737
==========================  ============  ============  ============

The schematic with no wire at ss is the ``dco_sizing`` bench's figure and
with the estimates the ``dco`` bench's, both from the clean-clone run of
d929f1e, before the dco bench's time step changed (1234.02 MHz at ss with the
estimates in the run of 40a2978); the one at typical with no wire is a run of the ring deck
on the schematic, outside the project's benches, on 2026-12-25 (ngspice by
hand, enables on their own source). The power is of the core and the
buffer's input pair.

The joints, the supply ring and the buses cost 3.6% of the speed with capacitance
alone against the earlier drawing (1065.2 MHz at ss, 1420.3 at typical, k
0.742). The measured k of 0.72 lies inside the 0.45 to 0.8 that the plan
allowed for. Every cell on at ss runs at 1027 MHz extracted, 30% above the
790 MHz of ``ring_high`` and 24% above the 830 MHz below which the core
would be resized, so the cells are not resized for speed. At the same
frequency the switched capacitance of a stage net rises from about 435 fF
on the schematic to about 700 fF with the drawn wire and the devices' own
capacitance, so the core's power near 750 MHz rises from the schematic's
7.64 mW. The code sweep of the earlier drawing, run outside CI (below), read
9.25 mW, and the loop's move onto the drawn core will measure this one
(``signoff/pending``, row ``layout``).

Enable loads
------------

The post script also prints each enable's load from the extracted netlist,
its wire and the gates that it drives (zero-bias estimates):

==================  ============  ============  ============
Enable load (fF)    ss_125C_1v71  tt_027C_1v80  ff_n40C_1v89
==================  ============  ============  ============
coarse, least       25.74         26.43         27.19
coarse, most        34.32         35.02         35.78
fine, least         10.01         10.21         10.43
fine, most          17.58         17.78         18.00
==================  ============  ============  ============

An enable's track runs from the left edge to its column, so the loads rise
from the first column to the last. ``flow/aaric_logic.sdc`` loads
``coarse_en`` and ``fine_en`` with the largest, 35.8 fF (CEN49, CEN109,
CEN169 and CEN229 at ff_n40C_1v89), plus 400 um of route.

The stage slice
---------------

``make build/layout/dco_slice.gds`` draws one column of the core with its
two spines as ports IN and OUT, 2 enable tracks a row. It was drawn and
compared first, on the first drawing: netgen against a schematic of one
column (51 matrix cells, 2 fine cells, the main inverter and the
proportional cell between IN and OUT), written for the comparison outside
the project, matched uniquely, with only its port names left unlabelled as
ports. The slice was not simulated; the extraction factor above is from the
whole core, which is five such columns side by side, so that the crossing
enable tracks and the joints are in it.

Attempts
--------

1. The first drawing had 0.8 um spines. By hand, 2 x 206 um of metal2 at
   0.125 ohm/sq is 64 ohm end to end at typical, over the 60 ohm row, so
   the spines were widened to 1.2 um before the first run of the bench.
2. The drawing signed off in d929f1e joined each net's two spines only by
   a metal3 jumper above the array, with one via2 cut at each end, while
   the main inverters and most enabled cells sit at the foot of the
   columns. Its supply straps were 1.0 um wide and pinned at the top. With
   the via cuts counted in series, the worst path was 62.30 ohm at ss and
   the lag 25.65% (``benches/ring_wire.py`` on that drawing), and
   extracted with resistance every cell on ran 28% slower at typical and
   23% at ss than with capacitance alone (design review, finding 31). See
   ``doc/failures/layout-stage-net-joints.rst``.
3. Joints at six heights with 2 x 2 via2 arrays, the IN spine moved to the
   left, and the straps at 2.0 um pinned at both ends. The main inverter
   still reached its spine through two via1 cuts, which carry the whole
   net's charge: the lag read 6.77% at ss (9.03 ps) and 4.17% at
   typical, over the row's 5%.
4. The main inverter's drains on a column of 20 via1 cuts: 3.96% at ss,
   3.7 ps less. Extracted with resistance, 15.1% and 19.2% below
   capacitance alone at ss and typical (74a11b4).
5. The main inverter's NMOS gates fed from a second poly bar under the
   strip and its sources strapped on metal1: 14.3% and 18.4% (c43b1d1).
6. Metal3 buses along the main inverters' two rails: 13.8% and 17.7%
   (7888656).
7. A metal4 ring for each supply: 12.3% and 15.8% (f2f5328). This is the
   drawing above.

The code sweep on the extracted core, outside CI
------------------------------------------------

The ``dco`` bench was run on the extracted core of the earlier drawing
(attempt 2), at the three corners, and the ``loop`` bench at typical and
N = 15, outside CI, each with ``signoff sim
signoff/aaric.toml BENCH --corner CORNER`` on 2026-12-25 on a copy of commit
2fd77ba with two changes that are not committed: ``dco_core`` listed with
its layout in ``signoff/aaric.toml`` (for those two benches), and the DCO
priors' ``Tmax`` in ``aaric/dco.py`` made 1.3 times slower, since the first
runs with the schematic's priors planned windows too short for the slower
ring (``Code(coarse=255, fine=0)``: one whole cycle in its window, two
needed). The rows of the schematic, from the clean-clone run of d929f1e,
are beside them:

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
