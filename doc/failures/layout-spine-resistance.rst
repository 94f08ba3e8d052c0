Stage-net spines too narrow for the resistance row
==================================================

The first drawing of the core had 0.8 um metal2 spines. A stage net runs on
two of them, 206 um each, so its path from end to end is about 64 ohm at
typical sheet resistance (0.125 ohm/sq), worked by hand before the ring
bench first ran, over the 60 ohm that the design review (finding 15) allows
so that the wire's delay stays under 5% of a stage.

Cause: the spine width was taken from the wire-capacitance budget alone.

Fix: spines of 1.2 um, with the reading spine moved from 1.2 to 1.5 um right
of the driving one and the enable and VP stubs from 2.075 to 2.5 um out.
The ring bench now reads 50.29 ohm at ss_125C_1v71 at worst
(``doc/layout.rst``); the wire on each stage net is 185 to 214 fF, inside the
200 fF budget.
