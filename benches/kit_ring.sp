kit_ring: seven kit inverters in a ring

* Each stage drives the next one's input and its own wiring alone.
vdd vdd 0 {vdd}
xdut out vdd 0 kit_ring

* Alternate levels on the stage nets start the ring (uic), which runs at its
* rate from the third rising edge; the period is read over rising edges 3 to
* 9. Steps of 1.25 ps, 200 a cycle of 4 GHz. The stop is twelve periods of
* 1 GHz, so that a ring down to about 750 MHz still reaches rising edge 9.
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd} v(xdut.n5)=0 v(xdut.n6)={vdd}
.option method=trap klu
.tran 1.25p 12n 0 1.25p uic
.control
run
let vhalf = v(vdd)[0] / 2
meas tran t3 when v(out)=$&vhalf rise=3
meas tran t9 when v(out)=$&vhalf rise=9
let f_max_mhz = 6 / (t9 - t3) / 1e6
echo f_max_mhz = $&f_max_mhz
.endc
.end
