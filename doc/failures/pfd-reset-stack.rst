Reset width that followed the skew
==================================

The first PFD reset both sides from one 4-input NAND of the two latch states
and the two input gates. The UP and DN inputs sat at different heights of the
stack, which made the UP and DN pulses differ by 2 ps. When both edges came
together, two series devices switched at once, and the reset pulse at
tt_027C_1v80 was 218 ps wide at zero skew but 150 ps for the late side at
500 ps skew. Near lock the overlap, and with it the effect of pump mismatch,
then moves with the phase error.

Fix: each side has its own AND of latch and input gate, and a NAND2 with two
half-width stacks in opposite order combines them, so both inputs see the same
stack. The late-side pulse now matches the zero-skew pulse within 6 ps at
every corner.
