ring: the drawn core alone, every cell on, VP at mid-rail

* The fastest the core runs: all 255 matrix cells and all ten fine cells on,
* the proportional cells at VP = VDD/2, OUT loaded by the buffer's input pair.
* The extracted netlist carries the capacitance of the drawn wire.
vdd vdd 0 {vdd}
vvp vp 0 {vdd/2}
* The enables from a source of their own. ngspice braces a parameter's name
* past the 99th node of a subcircuit call, so on vdd, which signoff's header
* defines as a parameter, CEN85 to CEN254 sat on a floating node {vdd} and the
* schematic ran at 905 MHz instead of 1916 at typical.
ven en 0 {vdd}
xdut out vp vdd 0
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en
+ en en en en en dco_core
xbufp out_b out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xbufn out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* The ring starts from alternate levels on its stage nets, every other node
* at ground (uic: the operating point of a ring has no use), and runs at its
* rate from the third rising edge. 50 steps a cycle of 2 GHz, above the
* fastest corner's extracted core; the period is read over rising edges 3 to 9.
.ic v(xdut.stage1)=0 v(xdut.stage2)={vdd} v(xdut.stage3)=0 v(xdut.stage4)={vdd}
.option method=trap klu

* The stop is twelve periods of the row ring_high's 790 MHz, so that a ring
* down to about 580 MHz still reaches rising edge 9 and fails on that row
* rather than on a missing edge.
.param ring_high = 790e6
.param stop_time = {12 / ring_high}
.tran 10p {stop_time} 0 10p uic
.control
run
let vhalf = v(vdd)[0] / 2
meas tran t3 when v(out)=$&vhalf rise=3
meas tran t9 when v(out)=$&vhalf rise=9
meas tran i_vdd avg i(vdd) from=$&t3 to=$&t9
let f_max_mhz = 6 / (t9 - t3) / 1e6
* power of the core with the buffer's input pair, every cell on
let power_mw = -i_vdd * v(vdd)[0] * 1e3
echo f_max_mhz = $&f_max_mhz
echo power_mw = $&power_mw
.endc
.end
