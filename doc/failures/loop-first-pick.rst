First coarse pick of the loop's DCO fit
=======================================

The loop benches fit the period equation to a coarse sweep and then pick the
coarse code that puts 750 MHz in the middle of the fine row. The first version
filled the fit's fine row with a stand-in entry one part in a thousand above
the coarse point, so beta_fine came out near zero. At typical the pick still
found a code by chance, but at ss_125C_1v71 and ff_n40C_1v89 no code's fine row
reached 750 MHz and the benches stopped with "750.0 MHz is outside the DCO
range".

Fix: the coarse fit is a function of its own (Tmax, beta and Q), and the first
pick takes beta_fine as beta/4, the ratio that the quarter-width fine cell is
drawn for. The measured row then replaces it.
