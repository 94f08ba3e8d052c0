Stage nets joined only above the array
======================================

The core signed off in d929f1e joined each stage net's two metal2 spines by
one metal3 jumper above the array, with a 0.6 um via2 square at each end.
The ring bench's post script measured the net end to end through both
spines and counted no vias, and read 50.29 ohm at ss_125C_1v71 against the
60 ohm row. Extracted with resistance, every cell on ran at 1023.7 MHz at
typical and 824.2 MHz at ss against 1420.3 and 1065.2 with capacitance
alone (design review, finding 31).

Cause: the main inverter, the next stage's main inverter and proportional
cell and the enabled matrix cells all sit in the lower part of the columns,
so the next stage's gate charge climbed one spine and came down the other.
Each via2 square holds one cut, in series with the spines. The supply
straps, 1.0 um wide and pinned at the top only, dropped an estimated 45 to
50 mV at the main inverters, at the far end of the straps.

Fix: joints at six heights, beside the main inverters, in four channels up
the array and above it, each with 2 x 2 via2 cuts; the reading spine moved
to the left of the driving one, so that the joints of neighbouring nets
share a lane; the main inverter's drains on a column of via1 cuts; and
2.0 um straps pinned at both ends, with a metal4 ring over them and metal3
buses along the main inverters' rails. ``benches/ring_wire.py`` now counts
every cut from the GDS and prints the Elmore delay of the drawn metal above
via1, which a second project row holds under 5% of the stage. Extracted
with resistance, every cell on now runs 12.3% below capacitance alone at ss
and 15.8% at typical, still over the 10% of the design review's fix
(finding 31), where a ring of the kit's own inverters loses 8.3% and 10.1%
through the same extraction (``doc/layout.rst``, ``signoff/pending``).
