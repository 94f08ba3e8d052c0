Bring-up on transistors
=======================

The loop was first closed on behavioural blocks and then moved onto
transistors one block at a time, at typical and N = 15, with the loop locking
after every step. The ``bringup`` bench (``make bringup``) repeats the ladder
from one DCO fit. The reference buffer is on transistors throughout, and the
integral path and modulator run in Icarus through d_cosim at every step.

- The first five steps are settling runs of 2.5 us (125 reference periods)
  with the Verilog-A DCO and the XSPICE divider. They start from the preset
  codes one fine LSB high, with the divided edge 400 ps after the reference.
  Each step puts one more detector block on transistors in place of its
  behavioural stand-in in ``model/blocks.spice``.
- The last two steps run the ``loop`` bench's two transistor decks, from the
  word that the last settling run found, corrected in place by an open-loop
  run, with the logic started in its run phase: a step deck with the first
  divided edge 370 ps behind the reference and a lock deck started at the
  settling run's static error (``doc/loop_model.rst``, transistor decks).
  The ``dco`` step keeps the divider and prescaler as XSPICE counters, and
  the ``divider`` step has every block on transistors, as the ``loop``
  bench does. The start error comes from the step deck, and the locked
  cycles and static error from the lock deck. The results below are from
  the single transistor run of 20 periods that these steps ran before, and
  the ladder has not been run again on the two decks.

Results
-------

From ``signoff sim signoff/aaric.toml bringup --corner tt_027C_1v80 --at
ndiv=15`` on 2026-12-22 (schematic). Locked cycles count the locked reference
periods that run unbroken to the end of the record, and the static error is
the mean phase error at the flop over the last 20 settling periods or the
last 10 transistor periods.

.. list-table::
   :header-rows: 1

   * - Step
     - On transistors
     - Locked cycles
     - Static error (ps)
     - Fine word
   * - models
     - reference buffer
     - 85 of 125
     - 7.4
     - 7.180
   * - pfd
     - and PFD
     - 85 of 125
     - 8.2
     - 7.134
   * - chargepump
     - and pump
     - 97 of 125
     - 7.0
     - 7.061
   * - bias
     - and bias
     - 103 of 125
     - 7.0
     - 7.060
   * - bbpd
     - and sampling flop
     - 64 of 125
     - 1.9
     - 7.128
   * - dco
     - and dco_core and buffer
     - 12 of 20
     - 1.3
     - 5.801 preset
   * - divider
     - every block
     - 12 of 20
     - −0.2
     - 5.801 preset

The phase error at the start of the two transistor runs was 368.8 and
390.2 ps, and one reference period took 50.6 and 48.3 s of ngspice time.
The fine word of the transistor runs is lower than that of the settling runs
because the open-loop run found the ring 1.8 MHz faster in place than the
fit's row. Little of that was the loads. In these runs the transistor decks
ran at trtol 1, which ngspice sets in a deck with XSPICE devices, and the
fit's sweeps at 7, and on the loop bench's open-loop deck at typical that
difference alone reads the ring 1.67 MHz faster (750.19 against 748.52 MHz,
by hand, 2026-12-26). Both now take one time step and trtol (Loop model,
Time step). Under it the ring reads 0.30 MHz slower in place than on
``dco_core`` alone at N = 15, as it does at 200 steps a cycle, which is the
loads' own share, and the ``loop`` bench, which compares with a row fitted
through three fine codes, logs it 0.55 MHz slower. The ladder has not been
run again under that control.

Not run
-------

The ladder has been run at typical only. The other corners run the last
settling step and the last transistor step in CI, both in the ``loop``
bench.
