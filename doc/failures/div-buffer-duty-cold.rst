Buffer duty cycle below 45% at the slow cold crossing
=====================================================

With ``dco_core`` in front of the buffer at 750 MHz, the buffer output read
44.68% at the ss process, −40 °C and 1.71 V (no mismatch), against the 45 to
55% of the duty row. The ring tap itself was at 48.06%. The duty row holds at
tt_027C_1v80 only, where the 10 mismatch samples read 46.85 to 48.61%, so the
row is met, but with less margin than the stand-in bench suggested (50.1 to
50.9% from a 150 ps pulse source through 2 kΩ).

Cause: the ring tap rises about twice as slowly as it falls (242 ps against
123 ps from 20 to 80% at tt), because the main inverter's pull-up is the weaker
side. The buffer's first stage trips near mid-rail and its pull-down (M2,
0.84 µm) is small, so a rising tap reaches the output later than a falling
one. The difference is 24 ps at tt (1.8% of the period) and 45 ps at the slow
cold crossing (3.4%), and it always shortens the high time.

Fix: M2 of ``buffer`` is widened from 0.84 to 1.26 µm, which lowers the
first-stage threshold so that the slow rising edge trips earlier. It adds
under 1 fF to the ring tap. Runs at the code nearest 750 MHz and without
mismatch gave:

.. list-table::
   :header-rows: 1

   * - Condition
     - Ring tap (%)
     - Buffer, M2 0.84 µm (%)
     - Buffer, M2 1.26 µm (%)
   * - tt_027C_1v80
     - 49.06
     - 47.24
     - 50.03
   * - ss_125C_1v71
     - 49.79
     - 47.05
     - 50.53
   * - ff_n40C_1v89
     - 48.59
     - 48.17
     - 50.37
   * - ss, −40 °C, 1.71 V
     - 48.06
     - 44.68
     - 47.80
   * - ff, 125 °C, 1.71 V
     - 50.52
     - 48.14
     - 50.92

The 0.84 µm column comes from ``signoff sim signoff/aaric.toml buffer
--corner CORNER --samples 0``, with ``--at temp=-40`` or ``--at temp=125 --at
vdd=1.71`` for the crossings. The 1.26 µm column reran those decks by hand with
ngspice on an edited netlist copy. With the change in the schematic,
``signoff sim signoff/aaric.toml buffer --corner tt_027C_1v80 --samples 10``
gave 49.73 to 51.00% over the ten samples, and the same bench without mismatch
gave 50.03% at tt_027C_1v80, 50.53% at ss_125C_1v71 and 50.37% at
ff_n40C_1v89. The slow cold crossing stays at 47.80%, inside the row, and was
not rerun under mismatch.
