The main inverter's two via1 cuts
=================================

The first redraw with joints at six heights read a lag of 6.77% of the
stage at ss_125C_1v71 (9.03 ps) and 4.17% at typical, over the 5% of the row
``stage_net_lag``.

Cause: the main inverter reached its spine through two via1 cuts, 5.9 ohm at
res high, and when it is the only cell driving, every other load of the net
charges through them: about 4 ps of the 9 at ss.

Fix: a column of 23 mcon and 20 via1 cuts along the main inverter's drains.
The lag fell to 3.96% at ss, 3.7 ps less (``doc/layout.rst``, attempts 3
and 4).
