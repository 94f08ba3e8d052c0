.subckt dco_row S1 S2 S3 S4 S5 EN1 EN2 EN3 EN4 EN5 VDD VSS
x1 S5 S1 EN1 VDD VSS dco_tristate
x2 S1 S2 EN2 VDD VSS dco_tristate
x3 S2 S3 EN3 VDD VSS dco_tristate
x4 S3 S4 EN4 VDD VSS dco_tristate
x5 S4 S5 EN5 VDD VSS dco_tristate
.ends dco_row
