* Every dac_bridge output is referenced to ground, so these models need VSS at 0 V.
* An adc_bridge fires at the first time point past VDD/2, so a deck that needs their
* timing to a few ps must hold its time step that short near the input edges.

* PFD
* The outputs copy the timing and edges of the transistor PFD at tt_027C_1v80, because the
* transistor pump depends on them: UP rises slowly and DNB falls slowly, so that each VP
* switch closes before its steering switch opens. The early side is released tearly_up
* or tearly_dn after the late side, as in the cell, which gives the charge a step across
* zero skew. The block fit sets those two and trelease_up at each corner, so that the
* charge with the pump model meets the cell's two offsets and its charge at zero skew at
* trim 8. The early releases here are that fit's at tt_027C_1v80 (by hand on 2026-12-23).
* trelease_up keeps the cell's timing, because the fit's 508.7 ps there gives pulses
* released together a charge that scales with the trim current, and put the chain 10.6%
* high at trim 0 and 300 ps in the models check.
.subckt pfd_model REF DIV UP UPB DN DNB VDD VSS
+ tset_up=287p          $ REF to UPB falling, 50%
+ tset_dn=251p          $ DIV to DN rising
+ trelease_up=491p      $ REF to UPB rising, REF late
+ trelease_dn=478p      $ DIV to DN falling, DIV late
+ tearly_up=32.4p tearly_dn=22.8p treset=196p
+ cin=2f                $ input gate load

cref REF VSS {cin}
cdiv DIV VSS {cin}
ain [REF DIV] [ref_d div_d] pfd_input
.model pfd_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* flops
ahigh one pfd_high
.model pfd_high d_pullup
alow zero pfd_low
.model pfd_low d_pulldown
aup one ref_d zero reset_up up_d up_n pfd_flop
adn one div_d zero reset_dn dn_d dn_n pfd_flop
.model pfd_flop d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* reset
* The cross inputs fall 50 ps late so that the second reset still fires after the first
* flop has cleared.
adn_late dn_d dn_late pfd_early_up
.model pfd_early_up d_buffer rise_delay={tearly_up} fall_delay=50p
aup_late up_d up_late pfd_early_dn
.model pfd_early_dn d_buffer rise_delay={tearly_dn} fall_delay=50p
areset_up [up_d dn_late] reset_up pfd_reset
areset_dn [dn_d up_late] reset_dn pfd_reset
.model pfd_reset d_and rise_delay={treset} fall_delay=50p

* output timing
* Input bridge and flop take 106 ps, a reset 2 ps more, and each output bridge half its
* ramp. UP and DNB keep the offsets from UPB and DN that the cell shows.
aupb_delay up_d upb_d pfd_upb_delay
.model pfd_upb_delay d_inverter fall_delay={tset_up-129p}
+ rise_delay={trelease_up-treset-155.5p}
aup_delay up_d upo_d pfd_up_delay
.model pfd_up_delay d_buffer rise_delay={tset_up-125p}
+ fall_delay={trelease_up-treset-195.5p}
adn_delay dn_d dno_d pfd_dn_delay
.model pfd_dn_delay d_buffer rise_delay={tset_dn-140p}
+ fall_delay={trelease_dn-treset-146.5p}
adnb_delay dn_d dnb_d pfd_dnb_delay
.model pfd_dnb_delay d_inverter fall_delay={tset_dn-79.7p}
+ rise_delay={trelease_dn-treset-149.7p}

* output edges
aupb_out [upb_d] [UPB] pfd_upb_edge
.model pfd_upb_edge dac_bridge out_low=0 out_high={vdd} t_rise=95p t_fall=46p
aup_out [upo_d] [UP] pfd_up_edge
.model pfd_up_edge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=59p
adn_out [dno_d] [DN] pfd_dn_edge
.model pfd_dn_edge dac_bridge out_low=0 out_high={vdd} t_rise=68p t_fall=77p
adnb_out [dnb_d] [DNB] pfd_dnb_edge
.model pfd_dnb_edge dac_bridge out_low=0 out_high={vdd} t_rise=44p t_fall=93p
.ends pfd_model

* CHARGE PUMP
* The currents are those that give the charge of the transistor pump at trims 0 and 15
* when it is driven by the transistor PFD. At trim 15 they lie 1% and 3.5% below the
* static UP and DN currents, because a long DN pulse delivers less than its static share.
* Each trim bit adds its own weight, by default its binary share of the step from trim 0
* to 15. A corner's fit sets every weight from the cell, so a DAC bit that is off its
* share, or two bits crossed, show in the model as they do in the cell.
.subckt pump_model UP UPB DN DNB T0 T1 T2 T3 EN HOLD IBIAS VP VMID VDD VSS
+ iup0=28.0u iup15=197.9u idn0=26.2u idn15=197.8u
+ wup0={(iup15-iup0)/15} wup1={2*(iup15-iup0)/15} wup2={4*(iup15-iup0)/15} wup3={8*(iup15-iup0)/15}
+ wdn0={(idn15-idn0)/15} wdn1={2*(idn15-idn0)/15} wdn2={4*(idn15-idn0)/15} wdn3={8*(idn15-idn0)/15}
+ vth_up=0.5 vth_dn=0.55  $ VP switch thresholds on UPB and DN, fractions of VDD
+ rz=3.44k cr=0.53p rhold=330
+ cup=5.7f cdn=2.5f       $ switch gate loads

cup UP VSS {cup}
cupb UPB VSS {cup}
cdn DN VSS {cdn}
cdnb DNB VSS {cdn}

* control levels
bbit0 bit0 VSS v=0.5*(1+tanh((v(T0,VSS)-v(VDD,VSS)/2)/0.05))
bbit1 bit1 VSS v=0.5*(1+tanh((v(T1,VSS)-v(VDD,VSS)/2)/0.05))
bbit2 bit2 VSS v=0.5*(1+tanh((v(T2,VSS)-v(VDD,VSS)/2)/0.05))
bbit3 bit3 VSS v=0.5*(1+tanh((v(T3,VSS)-v(VDD,VSS)/2)/0.05))
benable on VSS v=0.5*(1+tanh((v(EN,VSS)-v(VDD,VSS)/2)/0.05))
bhold held VSS v=0.5*(1+tanh((v(HOLD,VSS)-v(VDD,VSS)/2)/0.05))
bup up_on VSS v=0.5*(1+tanh(({vth_up}*v(VDD,VSS)-v(UPB,VSS))/0.05))*v(on,VSS)
bdn dn_on VSS v=0.5*(1+tanh((v(DN,VSS)-{vth_dn}*v(VDD,VSS))/0.05))*v(on,VSS)

* steered currents
* Both currents always flow and go to VMID when not to VP, as in the transistor pump, so a
* pulse leaves the same charge dipole on VMID.
bsource_vp VDD VP i=({iup0}+{wup0}*v(bit0,VSS)+{wup1}*v(bit1,VSS)+{wup2}*v(bit2,VSS)
+ +{wup3}*v(bit3,VSS))*v(up_on,VSS)
bsource_mid VDD VMID i=({iup0}+{wup0}*v(bit0,VSS)+{wup1}*v(bit1,VSS)+{wup2}*v(bit2,VSS)
+ +{wup3}*v(bit3,VSS))*(1-v(up_on,VSS))
bsink_vp VP VSS i=({idn0}+{wdn0}*v(bit0,VSS)+{wdn1}*v(bit1,VSS)+{wdn2}*v(bit2,VSS)
+ +{wdn3}*v(bit3,VSS))*v(dn_on,VSS)
bsink_mid VMID VSS i=({idn0}+{wdn0}*v(bit0,VSS)+{wdn1}*v(bit1,VSS)+{wdn2}*v(bit2,VSS)
+ +{wdn3}*v(bit3,VSS))*(1-v(dn_on,VSS))

* filter and hold
rz VP VMID {rz}
cr VP VSS {cr}
bswitch VP VMID i=v(VP,VMID)*v(held,VSS)/{rhold}
rbias IBIAS VSS 1G
.ends pump_model

* BIAS
.subckt bias_model EN VMID IBIAS VDD VSS
+ rout=5 isink=5u

benable on VSS v=0.5*(1+tanh((v(EN,VSS)-v(VDD,VSS)/2)/0.05))

* The 1 nS leak keeps VMID defined while EN is low.
bmid VMID VSS i=(v(VMID,VSS)-v(VDD,VSS)/2)*(v(on,VSS)/{rout}+1e-9)

* The sink eases off near VSS, so an IBIAS pin that nothing feeds stays at the rail.
bsink IBIAS VSS i={isink}*v(on,VSS)*tanh(v(IBIAS,VSS)/0.15)
.ends bias_model

* SAMPLING FLOP
.subckt bbpd_model REF DIV EARLY VDD VSS
+ tflip=11.8p           $ DIV lag at which the decision flips
+ tq_rise=313p tq_fall=280p trise=110p tfall=90p
+ cin=2f

cref REF VSS {cin}
cdiv DIV VSS {cin}

* REF reaches the flop tflip after DIV, so EARLY stays high until DIV lags REF by tflip.
aclock [REF] [clock_d] bbpd_clock_input
.model bbpd_clock_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={5p+tflip} fall_delay={5p+tflip}
adata [DIV] [data_d] bbpd_data_input
.model bbpd_data_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* flop and output
alow zero bbpd_low
.model bbpd_low d_pulldown
aflop data_d clock_d zero zero early_d early_n bbpd_flop
.model bbpd_flop d_dff clk_delay={tq_fall-tflip-6p-tfall/2} set_delay=1p reset_delay=1p
+ rise_delay={tq_rise-tq_fall+tfall/2-trise/2+1p} fall_delay=1p
aout [early_d] [EARLY] bbpd_output
.model bbpd_output dac_bridge out_low=0 out_high={vdd} t_rise={trise} t_fall={tfall}
.ends bbpd_model
