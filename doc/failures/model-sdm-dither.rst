Modulator dither with no effect
===============================

The first dither added the first difference of one LFSR bit to the fraction,
so that it carried no mean. The residue then moves by at most one LSB from
its undithered value, and only a residue within one LSB of the carry threshold
sees it. A word of 5 + 1/256 still carried exactly every 256 modulator cycles,
which is a 730 kHz tone at 750 MHz, inside the loop bandwidth.

Fix: the LFSR bit now adds or takes one LSB. The mean stays zero over the LFSR
period, and the residue wanders as a random walk, so the carry interval of that
word varies. The ``sdm_tb`` case "dither varies the carry interval" fails when
the dither is removed.
