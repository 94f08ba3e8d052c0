Loop operating point outside the rails
======================================

The transistor loop deck first steered VP and VMID with ``.nodeset`` to their
mid-rail value. At ss_125C_1v71 the operating point still settled with VP at
4.62 V and VMID at −1.69 V, the false solution that the kit's xhigh_po resistor
allows, and the open-loop run then measured the DCO at 866 MHz instead of
749 MHz at the same code.

Fix: the loop decks set ``.ic v(vp)={vdd/2} v(vmid)={vdd/2}``. With the
61 pF VMID capacitor and the single-stage buffer, VMID then starts within
0.6 mV of its settled value, so the initial condition costs no settling time.
Before that bias change, the same ``.ic`` left VMID 25 mV low for about 150 ns,
which is why ``.nodeset`` had been tried.
