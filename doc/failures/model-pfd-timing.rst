Plain PFD model against the steering pump
=========================================

The first ``pfd_model`` was a plain three-state PFD. One AND of 196 ps reset
both flops, and the four outputs left a single set of bridges with 30 ps edges,
UPB and DNB being plain complements. Driving the transistor pump, it gave 8 to
12% less charge a cycle than ``pfd`` did at 300 ps of skew
(``pfd_charge_error_pct`` = −12.24 at tt_027C_1v80, schematic). Two properties
of the transistor PFD were missing.

- The side whose edge came first is released late, by 33 ps for UP and 20 ps
  for DN at 300 ps of skew. At trim 15 the UPB low time less the DN high time
  was 310.9 ps at +300 ps of skew and −341.8 ps at −300 ps, and its slope is
  1.55 at zero skew. The charge a cycle within 30 ps of zero therefore grows 1.5
  times faster than the pump current alone would give (309 µA at trim 15).
- The steering pump takes its charge from the shape and timing of all four
  outputs, not only from the VP switch gates. In a scratch run, moving the UP
  fall by 30 ps changed the charge a cycle by 2.5 fC at trim 15.

Fix
---

- Each flop is now reset by its own AND, whose second input is the other flop
  delayed by ``tearly_up`` (19.7 ps) or ``tearly_dn`` (11.8 ps). The release
  times and both delays were fitted to the UPB and DN widths of the cell at 17
  skews from −300 to +300 ps, with the ±300 ps points weighted double.
- Each output has its own delays and edges, taken from the cell (full ramps of
  46 ps and 95 ps for the UPB fall and rise, 68 ps and 77 ps for the DN rise
  and fall). UP rises over 200 ps and starts to fall 40 ps before UPB rises,
  which was set so that the transistor pump gets from ``pfd_model`` the charge
  it gets from ``pfd``.

The sharp release gives a slope of 2 within the fitted window where the cell
has a smooth 1.55, so the gain near zero skew is still 6 to 10% high, and the
UP pulse at +300 ps is about 15 ps short of the cell's.

Results
-------

Schematic, tt_027C_1v80, from
``signoff sim signoff/aaric.toml models_check --corner tt_027C_1v80``.
Charge errors are the worst of trims 0, 8 and 15 at 300 ps of either sign, and
zero and gain come from the six cycles within 30 ps of zero skew.

=================================  ========  ======
Figure                             First     Now
=================================  ========  ======
pfd_charge_error_pct               −12.24    −7.35
chain_charge_error_pct             −8.51     −7.31
pfd_zero_error_ps                            −2.40
pfd_gain_error_pct                           10.26
reset_error_pct                    1.07      4.02
=================================  ========  ======
