Spur reading of a slow sub-harmonic
===================================

The first spur measurement fitted a straight line to the DCO edge times, took
the deviation from that line as the phase and read its spectrum. A sub-harmonic
with only a few cycles in the record tilts such a line towards itself, so part
of the spur is removed before the spectrum is taken. On a 750 MHz clock with
12 reference cycles of record we read a known fref/4 tone (3 cycles) up to 0.6 dB low
and a tone with one cycle in the record up to 8 dB low, depending on its phase.

The fix fits the line and a sinusoid at every spur frequency together, in one
least-squares solve over a whole number of reference cycles. The line then
cannot absorb a spur, and the fitted amplitudes are the sideband levels. The
pytest case with three cycles of fref/4 in 12 reference cycles covers it. Some
leakage through the line remains from harmonics of the reference that are not
read. On a pump-kick pattern rich in harmonics it stays near 0.05 dB.
