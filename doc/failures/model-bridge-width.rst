Wide dac_bridge instance
========================

The loop deck first drove all 223 enable and control lines through a single
``dac_bridge``. ngspice stopped while setting up the circuit with
``realloc: can't allocate -2147483648 bytes``. A bridge of 150 ports loads, and
one of 200 fails the same way.

Fix: ``aaric.cosim.logic_deck`` writes the lines through bridges of 32 ports.
