d_cosim ports wider than 32 bits
================================

The first ``cosim_top`` had one output vector of 233 bits. With Icarus under
d_cosim, ngspice hung at full CPU at the first output event and never
returned. A test module showed the limit: a 32-bit output port works, a 33-bit
one hangs. The Icarus shim keeps each port value in one 32-bit word, and the
Verilator shim shifts a plain ``int`` mask, so neither can carry a wider port.

Fix: ``cosim_top`` keeps one 4-bit input vector and splits its outputs into
ports of at most 32 bits (``fine_en``, ``coarse_en_0`` to ``coarse_en_7``,
``control``, ``fine_word``, ``status``). Icarus keeps the declaration order, and
the deck lists the nodes port by port, most significant bit first. The eight
matrix slices cover 256 cells, so Q can grow to 51 without a change.
