Coarse step read low at 50 time steps a cycle
=============================================

With the time step held to 1/50 of the period at the top of the band, the dco
bench read every frequency about 0.3% low at 750 MHz and the coarse step about
2% low, against the same deck at 4 ps (tt_027C_1v80). The trapezoidal rule
delays the edges slightly at that step, and the error does not cancel between
neighbouring codes. At ff_n40C_1v89, with the enable pair then at 0.6 µm, the
largest step read 9.86 MHz at 50 steps and 9.94 MHz at 100.

Fix: the sweep uses 100 steps a cycle at 850 MHz (11.8 ps), which agrees with
the 4 ps run within 0.03%. The all-on code, far above the band, gets about 45
steps a cycle and reads up to 0.1% low, which does not matter for its row.
