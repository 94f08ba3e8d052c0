The ring deck with resistance timed out
=======================================

The first run of the ring bench on the core extracted with resistance, from
a copy of ``signoff/dco_core.toml`` with ``parasitics = "rc"``, gave no
figure at ss_125C_1v71 or typical: ngspice had not finished after the
bench's 20 minutes.

Cause: the netlist with resistance holds about 34,000 resistors beside the
12,000 capacitors, and each deck ran for 25 to 45 minutes of CPU.

Fix: ``make ring-rc`` writes the copy with a time-out of 120 minutes. The
bench in ``signoff/dco_core.toml``, on capacitance alone, keeps its 20.
