Divider operating point at the fast cold corner
===============================================

At ff_n40C_1v89 the divider bench stopped in its third run (400 MHz, N = 15).
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and
the transient operating point then ran for over ten minutes without an answer.
With the clock held low at t = 0 the third stage of every TSPC flop in the
divider and prescaler is cut off on both sides, and at −40 °C nothing but the
junctions holds those nodes.

Fix: the divider, prescaler and buffer testbenches set ``rshunt=1e12``. The
operating point then converges with dynamic gmin stepping at every corner. A
1 TΩ shunt on a 2 fF node has a time constant of 2 ms, far longer than the
longest clock phase in these benches (about 20 ns at 400 MHz). Any deck that
contains these cells, the loop decks included, needs the same option.
