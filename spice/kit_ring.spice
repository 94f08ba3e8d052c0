* kit_ring: seven sky130_fd_sc_hd__inv_2 in a ring, drawn by layout/kit_ring.tcl
.subckt kit_ring OUT VDD VSS
x1 OUT VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_2
x2 n1 VSS VSS VDD VDD n2 sky130_fd_sc_hd__inv_2
x3 n2 VSS VSS VDD VDD n3 sky130_fd_sc_hd__inv_2
x4 n3 VSS VSS VDD VDD n4 sky130_fd_sc_hd__inv_2
x5 n4 VSS VSS VDD VDD n5 sky130_fd_sc_hd__inv_2
x6 n5 VSS VSS VDD VDD n6 sky130_fd_sc_hd__inv_2
x7 n6 VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2
.ends
