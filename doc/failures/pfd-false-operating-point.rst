False operating point of the pump filter
========================================

Some offset runs (ss_125C_1v71 at trim 15, ff_n40C_1v89 at trim 0) started
from a DC solution with VP at −4.8 V and VMID at +4.0 V, nine volts across the
xhigh_po filter resistor. The transient kept that state and every cycle showed
tens of picocoulombs. We did not trace which model allows this point.

Fix: every deck that holds the pump and the bias block with EN high sets
``.ic v(VP)={vdd/2} v(VMID)={vdd/2}``. The offset testbench also runs four
cycles before it measures, because VMID takes about 60 ns to settle after the
initial condition is released.
