Logic outputs low at the operating point
========================================

d_cosim gives its outputs only once the transient starts, so at the operating
point every line from the logic is low: pump trim 0, ratio 8, pump off, VP held.
In the first transistor loops the trim stepped from 0 to 8 at the first time
point, the pump's parked currents changed with it, and VMID drifted by 2 mV and
more over the next 150 ns. The DCO moved by about 1 MHz while the open-loop
run measured it, so the preset word was wrong by as much.

Fix: the lines that do not move during a locked run (trim, ratio, pump enable,
hold and bias enable) are held by the bench at their final levels through 1 kΩ,
and the comment in the deck says so. The enables of the matrix and fine row,
which the modulator drives, still come from d_cosim.
