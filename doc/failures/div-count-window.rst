False miss in the divider frequency search
==========================================

The first divider testbench reported a highest counting frequency of 550 MHz at
ff_n40C_1v89 with N = 15, although the same deck counted right at 750 MHz. The
waveform at 600 MHz showed a correct divide by 15. The deck counts the rising
edges of DIV as the mean of a 0/1 vector times its length, because ngspice has
no sum function. At 600 MHz that product came to 13 − 1.8e-15, and the check
for at least 13 edges failed.

Fix: the count is rounded to the nearest whole number. Each run also lasts
an output period more than the edges it measures, because DIV can start high
and give its first rising edge almost one period late, and a run that ends
short of its edges runs again with three periods to spare, so that a late
start is never read as a miss. The prescaler testbench counts CK4 the same
way and has the same fix.
