.subckt divider CK DIV P0 P1 P2 VDD VSS

* 2/3 CELLS, N = 8 + 4 P2 + 2 P1 + P0
x1 CK ck2 mod2 mod1 P0 VDD VSS div23
x2 ck2 ck3 mod3 mod2 P1 VDD VSS div23
x3 ck3 ck4 VDD mod3 P2 VDD VSS div23

* DIV DRIVER
* The last modulus output is high for the one ck3 period that holds the extra
* cycles of the lower cells. DIV is taken there because it is high for 7 of 15
* input cycles at N = 15, where ck4 would be high for 4.
xout mod3 DIV VDD VSS div_buf
.ends divider
