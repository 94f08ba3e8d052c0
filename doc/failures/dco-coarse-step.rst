Coarse step over 10 MHz at the fast corner
==========================================

With 51 rows and the enable pair at minimum length, the mean step over the
whole code at ff_n40C_1v89 was already 10.2 MHz. The frequency against code is
slightly concave, so the steps near 475 MHz are larger than the mean, and the
cell that completes a row (stage 5) gives the largest step within it. With the
enable pair at 0.45 µm and 0.5 µm the step at the row end near 475 MHz was
still 10.4 and 10.0 MHz.

Fix: the enable pair keeps twice the signal width but takes L = 0.7 µm. This
lowers the current of every matrix and fine cell without adding capacitance
to the ring, because the enable gates hang on the enable lines and their
drains on the cells' inner nodes. The largest step at ff is now 9.0 MHz. The
cost is range at the top: every cell on at ss_125C_1v71 falls from about 1.85
GHz to 1.23 GHz with wire estimates.

The first figures come from a scratch parameterised netlist of the cells, run
with ngspice at the named corner, which was not kept. The last two come from
the dco bench on the schematic (`signoff sim signoff/aaric.toml dco
--corner CORNER` at ff_n40C_1v89 and ss_125C_1v71).
