200 MHz clock pair at 30 and 70 percent duty for the wrdata reader tests
* Writes clock_200mhz_plain.txt, clock_200mhz_named.txt and clock_200mhz_single.txt
* when run here with: ngspice -b clock_200mhz.cir
Vclk clk 0 PULSE(0 1.8 0 100p 100p 1.4n 5n)
Vclkb clkb 0 PULSE(1.8 0 0 100p 100p 1.4n 5n)
Rclk clk 0 10k
Rclkb clkb 0 10k
.options interp
.control
set num_threads=1
tran 50p 15n
wrdata clock_200mhz_plain.txt v(clk) v(clkb)
set wr_vecnames
wrdata clock_200mhz_named.txt v(clk) v(clkb)
set wr_singlescale
wrdata clock_200mhz_single.txt v(clk) v(clkb)
.endc
.end
