Charge from the steering node
=============================

In the first steering pump, UP and UPB crossed at about 1.0 V. Both PMOS
steering switches were then nearly off at the same time, and the common source
node rose by 0.2 V at each edge. The DN pair crossed near mid-rail, where
neither NMOS switch conducts well, and its node fell by 0.13 V. At
tt_027C_1v80, trim 15, zero skew, the UP switch passed 42.6 fC and the DN
switch 36.4 fC per cycle. The zero of net pump charge lay at −24 ps (−42 ps at
trim 0). These figures come from the offset testbench on the schematic with the
switch drain currents saved.

Fix: the drivers of the steering (VMID) switches are skewed, UP with a slow
rise and DNB with a slow fall, so that each VP switch closes before its
steering switch opens and opens after it closes again. The pump zero is now
+3.5 to +15 ps at the three corners for trims 0 and 15. Skewing the VP-switch
drivers the same way widened the overlap to 308 ps at ss_125C_1v71, past the
300 ps limit, so those drivers stay close to balanced.
