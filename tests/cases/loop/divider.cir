Resistor divider on a supply ramp for the raw file reader tests
* Writes divider.raw when run here with: ngspice -b divider.cir
vdd vdd 0 pwl(0 0 5n 1.8)
r1 vdd mid 2k
r2 mid 0 1k
.control
set num_threads=1
set filetype=ascii
tran 1n 5n
linearize
write divider.raw
.endc
.end
