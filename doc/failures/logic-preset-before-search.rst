Preset band on the ring before the search
=========================================

The integral path first loaded its preset band and word on the first edge after
reset, so the ring ran at the preset band (754 MHz at typical) while the bias
settled, before the search took it to code 0. With a ring made three times
faster for the calibration-failure case, that band is 2.5 GHz on the twin's
typical fit, above what the divider and prescaler rows cover, and in a run of
the logic bench on the working tree before the fix the Icarus run of that case
did not end within 60 s.

Fix: the integral path holds no word until the sequencer or the search loads
one, so the modulator keeps its reset code 0 until then, and the preset is
loaded only in manual mode at the end of the bias settle.
