.subckt detector REF DIV EARLY VP VMID T0 T1 T2 T3 CP_EN VP_HOLD BIAS_EN VDD VSS

* REFERENCE TREE
* PFD and flop take the reference from one buffer, so they see the same edge.
xrefbuffer REF REFI VDD VSS buffer
cwire_ref REFI VSS 12f

* PFD, FLOP AND PUMP
xpfd REFI DIV UP UPB DN DNB VDD VSS pfd
xbbpd REFI DIV EARLY VDD VSS bbpd
xpump UP UPB DN DNB T0 T1 T2 T3 CP_EN VP_HOLD IBIAS VP VMID VDD VSS chargepump
xbias BIAS_EN VMID IBIAS VDD VSS bias
cwire_vmid VMID VSS 8f

.ends detector
