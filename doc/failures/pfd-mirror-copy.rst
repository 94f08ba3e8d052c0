UP and DN currents apart at low trim
====================================

The UP current is copied from the DN reference through one more mirror. In
the first pump the copy transistor had 1.23 V across it and its diode 0.61 V.
At trim 0 the reference runs at 1.6 µA, in weak inversion, where drain-induced
barrier lowering is strong, and UP came out 10% above DN (29.3 against
26.7 µA at tt_027C_1v80, VP held at VMID). Longer single devices did not help.

Fix: each mirror device is a stacked pair with both gates on the mirror bias,
so that the lower device of every branch sees nearly the same small drain
voltage. UP is now within 4.5% of DN at trim 0 and within 1.6% at trim 15 at
the three corners (schematic, ``signoff sim signoff/aaric.toml pfd_pump``).
