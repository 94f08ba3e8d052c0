Proportional cell too weak, then compressed
===========================================

The first proportional cell had 2/4 µm starvers at minimum length and a small
mirror for the pull-up. Near 800 MHz at tt_027C_1v80 it carried about 1% of
the stage current and gave Kdp = 0.07 GHz/V. A starver gated at VDD/2 has only
a few hundred millivolts of overdrive, so it passes a small fraction of the
current that the same width gives at full gate drive, while the matrix cells
and the main inverter switch with full drive. Low-Vt starvers were tried as
well. At the same share of the stage current they gave about two thirds of
the gain, because their larger overdrive lowers gm/I, so nominal-Vt devices
were kept.

Starvers of 14.4 µm (nfet) and 17 µm (pfet) with a 7.2/10.8 µm signal pair
then gave Kdp = 0.42 GHz/V at mid-rail, but only 0.25 GHz/V between +75 and
+150 mV. Above mid-rail the signal pair, not the starvers, limited the
current.

Fix: a signal pair of 12/18 µm with starvers of 12/14 µm. Between +75 and +150
mV Kdp is now 0.36 GHz/V against 0.40 to 0.44 below, at about the same share
of the stage current.

The first two sets of figures come from a scratch parameterised netlist of the
cells, run with ngspice at tt_027C_1v80, which was not kept. The last come from
`signoff sim signoff/aaric.toml dco_sizing --corner tt_027C_1v80`. DCO
sizing gives the share and Kdp of the final cell at every corner.
