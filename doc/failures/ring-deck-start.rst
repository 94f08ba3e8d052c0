The ring deck's start and its enables
=====================================

Two runs of the first ring deck on the extracted core, at typical, gave no
figure.

1. With ``.ic`` on the stage nets and no ``uic``, ngspice's operating point
   failed (gmin and source stepping) and fell back to a transient operating
   point, which had not finished after 13 minutes of CPU. Cause: an
   operating point of a 2,230-transistor ring held at four stage-net levels.
   Fix: ``uic``; the ring starts from the stage nets' levels with every
   other node at ground, and the period is read from the third rising edge.
2. The next run counted only 10 rising edges in 15 ns: 642 MHz extracted,
   and 905 MHz on the schematic in the same deck. With the 265 enables on a
   source of their own, the same decks read 1420 and 1916 MHz. Cause: the
   enables were tied to the supply node vdd, which signoff's header
   defines as a parameter too, and ngspice braces a parameter's name past
   the 99th node of a subcircuit call, so CEN85 to CEN254 sat on a floating
   node named {vdd} and 170 matrix cells stayed off (Tool notes for AARIC,
   ngspice). Fix: the deck drives the enables from their own source, as the
   logic does, and ``tests/test_deck_nodes.py`` checks every deck for such a
   node.
