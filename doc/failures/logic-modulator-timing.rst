Modulator slower than fout/4
============================

The modulator added its residue, the fraction and the dither in one 11-bit sum,
took the carry, added it to the integer, clamped the result and decoded the
thermometer to ``fine_en`` in the same cycle. Synthesised by Yosys and timed
with the slow Liberty (ss, 100 °C, 1.60 V), a 5% derate and fout/4 at 250 MHz,
with no repair, that path missed by 7.2 ns (Yosys and OpenSTA, run by hand on 2026-12-23).

Each step below was taken through the kit's stock flow to the clock tree and
timed at the slow corner (``make timing``, each run by hand on 2026-12-23):

- The codes of whole − 1, whole and whole + 1 formed at capture, and the carry
  registered, so that ``fine_en`` is a register behind a three-way select:
  the sum still missed by 4.2 ns.
- The fraction with either sign of dither formed at capture, so that the sum
  has two operands, and then the dithered fraction registered: 2.4 and 1.6 ns
  short. The flow maps adders to the kit's full-adder cells, a ripple chain.
- The adders left to abc: 2.3 ns short, a ripple of majority gates. A tighter
  abc target (1.5 ns) and the flow's swap of arithmetic operators left the
  path as it was.
- The residue added a nibble a cycle, the high nibble taking the low nibble's
  carry a cycle later, and the carry out decided a cycle after that: every
  domain met setup and hold at both corners. Deciding the carry in the high
  nibble's cycle instead missed by 0.54 ns.

That first pipeline, with the dithered fraction registered too, delayed the
carries by four cycles more than the codes, so after each new word the new
integer met the old fraction's carries for four cycles.
``sdm_tb`` caught it: the mean over 4096 cycles of the words 1 + 1/256 and
2 − 1/256 came out 0.0005 off, against its bound of two counts in the window.
The dithered register is gone, the fraction is now taken an edge early, once
req has passed the first synchronizer stage, which the crossing's max delay of one fout/4 period makes
safe, and the new integer meets one old carry, as with a plain registered
carry. The flow repairs setup to a margin of 0.1 ns, because it had stopped at
3 ps on an enable output. Every case of ``sdm_tb``, ``integral_tb`` and the
logic bench passes again.

In the logic bench's twin, the shortest fout/4 period first read a third too
short in some cases, because the prescaler's first period after time 0 is three
ring cycles. The twin now skips it.
