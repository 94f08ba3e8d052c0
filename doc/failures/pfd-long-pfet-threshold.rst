Starved pump source on long pfet_01v8
=====================================

The first charge pump built its UP source, its mirror diode and the trim
DAC from sky130_fd_pr__pfet_01v8 at L = 1 µm. At trim 15 the mirror gate sat
at 0.57 V, so the source needed 1.23 V of source-gate voltage, and at
ss_125C_1v71 it left saturation with 0.47 V across it. The UP current fell
6% short of DN. A scan of the kit at tt_027C_1v80 explains it. The threshold
of pfet_01v8 is 0.69 V at L = 0.15 µm but 0.95 to 1.03 V from L = 0.35 µm up,
while pfet_01v8_lvt stays at 0.32 to 0.44 V.

Fix: every analog PMOS (pump mirrors and DAC, bias loads and output device)
is pfet_01v8_lvt. Logic and switches keep pfet_01v8 at L = 0.15 µm.
