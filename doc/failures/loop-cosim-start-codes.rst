Ring all-off for a cycle at a manual start
==========================================

In a manual start the d_cosim wrapper holds the preset band and fine cells on
the ring until the modulator has taken its first word, and then hands the
enables to the modulator. It switched one fout/4 edge after the modulator's
acknowledge, which was when the old modulator's enables carried the word. The
modulator timed at fout/4 registers its codes behind the capture, so its
enables follow two edges after the acknowledge. For one cycle the ring then
saw the modulator's reset enables, every cell off.

In a ``signoff sim`` of the model at ff_n40C_1v89, N = 10 (2026-12-23), the
phase step's record jumped from 214 to 2752 ps at its third edge, the fit read
a correction of 0.087, and the peaking row read 3.3 dB. The settling run at
typical kept 60 locked cycles, and the loop bench's closed run at typical
stopped with its first divided edge ahead of the first reference edge.

Fix: the wrapper now hands over two edges after the acknowledge. The same model
run read 0.2245 and 0.837 dB, and every loop row was met in the clean-clone
run of 5f65515.
