Step deck's settled error fitted from its own short record
==========================================================

The agreement's fit holds the transistor record's settled offset while it
fits the decay in the common window. The single transistor run recorded 18
cycles after the step, and its offset was fitted free with the decay over the
whole record. Cut to the 12 cycles that the step deck records, the same fit
leans its offset towards the decay's tail and reads the decay slower.

On the transistor record of the loop bench at typical and N = 15 (``signoff
sim`` on b3cdbd6, 2026-12-27: 392, 314, 247, 198, 153, 116, 87, 63, 51, 35,
28, 22, 12, 16, 5, 12, 1 and 11 ps from the edge on which the pump first acts
in full), cut to fewer cycles and fitted against the same model record by
``fit_common`` (by hand, the same day):

======  ============  ===============  ===================
Cycles  free offset   g, offset free   g, offset held at
        (ps)                           -5.8 ps
======  ============  ===============  ===================
18      -5.8          0.2186           0.2186
14      -12.5         0.2082           0.2185
12      -18.6         0.2013           0.2186
10      -30.6         0.1904           0.2183
======  ============  ===============  ===================

Held at a known offset, g moves by 0.1% from 10 to 18 cycles, where the free
offset moves it by 13%. Held 5 ps higher, at -0.8 ps, it reads 0.226, 3.4%
more.

A first fix held the offset at the lock deck's static error, its mean over
its last ten edges. At ss_125C_1v71 and N = 15 (``signoff sim`` on the first
two-deck bench, 2026-12-27) the lock deck started at the settling run's 6.2
ps and was still falling at its end (7, 3, 0, -4, -11, -14, -15, -18, -19,
-14, -20 and -21 ps), so its mean read -13.6 ps where the loop settles near
-25 ps.

Fix: the step deck's offset is held at the settled error that both
transistor decks give when they are fitted together with one decay and one
offset (``settled_offset`` of ``aaric/response.py``), -24.9 ps on those
records and 5.2 ps at typical, where the lock deck's mean read 5.0 ps. The
step deck then records only the cycles that the window needs. Pytests fit
twelve-cycle records with the offset held, and the joint fit on records
whose lock part starts up to 30 ps off its settled error.
