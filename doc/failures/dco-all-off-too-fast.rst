All-off frequency too high at the fast corner
=============================================

The first cut followed the numbers of the architecture (DCO sizing): 45 rows,
a main inverter of 11.2/22.4 µm for β near 0.11, matrix cells of 1.68/3.36 µm
and the enable pair at minimum length. At ff_n40C_1v89 every cell off ran at
756 MHz against the 450 MHz target, and every cell on ran at 2.1 GHz at
ss_125C_1v71, where about 780 MHz had been expected. The spread from ss to ff
was 1.8, not 2.6.

More rows alone do not help. The coarse step is the current of one cell
over the stage capacitance, so a step under 10 MHz at ff with cells this fast
needs about 70 matrix cells' worth of capacitance on every stage, whatever is
done with it. Adding rows to 60 would have brought the all-off point down, but
M = 300 does not fit the 8-bit coarse code.

Fix: 51 rows (M = 255, the whole code), a main inverter of 4.4/6.6 µm so that
β stays near 0.11 with the proportional cell counted in the stage current, and
matrix cells of 1.68/2.52 µm. The remaining speed is spent in the enable pair
(see the note on the coarse step).

These figures come from a scratch parameterised netlist of the first cut with
the same kit devices, run with ngspice at the named corners. It was not kept.
