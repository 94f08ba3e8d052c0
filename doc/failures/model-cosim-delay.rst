Start-up codes and the d_cosim delay
====================================

In the first loop runs the DCO started all-off (420 MHz) and moved to the
preset frequency about 1 ns later, so the phase error at the first pump edge
came out about 550 ps away from the one placed by the deck. d_cosim delays every
output by its ``delay`` parameter, 1 ns unless it is given, and it only steps
the logic once an input changes. The modulator's registers also reset to zero
and take the preset word two reference cycles later.

Fix:

- ``delay=300p`` on the d_cosim model, which stands for the output register and
  the line drivers.
- The reset line is high at the operating point and pulses low from 0.25 to
  2 ns, so the shim sees an input event at t = 0.
- ``cosim_top`` drives the enables from the presets until the modulator has
  acknowledged its first word.
- The settling run places the start phase with the 300 ps all-off
  interval included.
