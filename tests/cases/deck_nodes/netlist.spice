* Stand-in for signoff's netlist with the two cells whose ports and kit
* resistors the VP noise deck reads.
.subckt bias EN VMID IBIAS VDD VSS
XRref ref_n ref_top VSS sky130_fd_pr__res_xhigh_po W=0.69 L=60 mult=1 m=1
.ends
.subckt chargepump UP UPB DN DNB T0 T1 T2 T3 EN HOLD IBIAS VP VMID VDD VSS
XRfilter VMID VP VSS sky130_fd_pr__res_xhigh_po W=1.41 L=2.3 mult=1 m=1
.ends
