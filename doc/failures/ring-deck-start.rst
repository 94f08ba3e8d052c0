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
   enables were tied to the supply node itself; why ngspice then runs the
   ring at about half its speed was not found. Fix: the deck drives the
   enables from their own source, as the logic does.
