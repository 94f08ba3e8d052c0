Transistor ring started two fine codes fast
===========================================

The transistor loop holds a fine code on its ring from the start until the
modulator takes the preset word, four to five fout/4 cycles after the fifth
reference edge. That code was the integer of the open-loop run, which is the
integer of the word on ``dco_core`` alone. In the whole PLL the ring runs 1.3
to 2.1 MHz faster than on ``dco_core`` alone, so the word in place is one or
two codes lower, and until the modulator took it the ring ran that much fast.
The error then fell by itself before the pump acted in full, and the fit read
it as a stronger correction.

After the cuts to the behavioural runs, the settling run at typical ended on
a word of 7.23 against 7.16 before. In a ``signoff sim`` of the loop bench at
typical (2026-12-24) the open-loop run at fine 7 put the preset word in place
at 5.60, the transistor record went 352, 209, 149 and 105 ps, and the fit read
0.348 a cycle against the model's 0.259: the agreement row read 34.5%, where
the clean-clone run of bbdacf5 had read 14.5%.

Fix: until the modulator takes the word, the ring holds the integer of the
word in place. A first form ran the open-loop run again at that integer. Its
``signoff sim`` at typical ran the ring at fine 5 for a word of 5.69: the
error rose 22 ps a cycle before the pump acted (373, 395 and 419 ps), then
went 366, 294, 223 and 159 ps, and the fit read 0.246 against the model's
0.256, 4.2%. A second run without the device bypass read 8.5%. The second
open-loop run cost about two minutes a corner, so the reference is now placed
against divided edges carried from the first run's at the difference of the
two codes on the fitted row. On the records of those two runs the carried
edges came within 3 to 10 ps of the closed runs' own. The same start is
finding 22 of the review, which also asks for the model's own phase step and
the N = 10 rows.
