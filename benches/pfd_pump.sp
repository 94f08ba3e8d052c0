pfd and charge pump currents, reset pulse and power

.param trim_bits=0 up=1 dn=0

.subckt pump_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends

* STATIC PUMP, VP HELD AT VMID, ALL TRIM BITS EQUAL
* The short carries the pump output, so its current is the up or down current at VP = VMID.
vdd_static vdd_static 0 {vdd}
ven_static en_static 0 {vdd}
vup_static up_static 0 {up*vdd}
vupb_static upb_static 0 {(1-up)*vdd}
vdn_static dn_static 0 {dn*vdd}
vdnb_static dnb_static 0 {(1-dn)*vdd}
vt0_static t0_static 0 {vdd*trim_bits}
vt1_static t1_static 0 {vdd*trim_bits}
vt2_static t2_static 0 {vdd*trim_bits}
vt3_static t3_static 0 {vdd*trim_bits}
xbias_static en_static vmid_static ibias_static vdd_static 0 bias
xcp_static up_static upb_static dn_static dnb_static t0_static t1_static t2_static t3_static
+ en_static 0 ibias_static vp_static vmid_static vdd_static 0 chargepump
vshort vp_static vmid_static 0

* PFD AND PUMP AT ZERO SKEW, TRIM 15
vdd_pump vdd_pump 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 850n 100p 100p 9.9n 20n)
vdiv div_source 0 pulse(0 {vdd} 850n 100p 100p 9.9n 20n)
rref ref_source ref_drive 100
rdiv div_source div_drive 100
xref_driver ref_drive REF vdd_drive 0 pump_driver
xdiv_driver div_drive DIV vdd_drive 0 pump_driver
xpfd REF DIV UP UPB DN DNB vdd_pump 0 pfd
xcp UP UPB DN DNB vdd_pump vdd_pump vdd_pump vdd_pump vdd_pump 0 IBIAS VP VMID vdd_pump 0 chargepump
xbias vdd_bias VMID IBIAS vdd_bias 0 bias
* load estimate: five proportional-cell gates of the DCO
cgates VP 0 12f
* The DC solution can put VP and VMID far outside the rails, so both start at mid-rail.
.ic v(VP)={vdd/2} v(VMID)={vdd/2}

* BIAS START-UP
vdd_start vdd_start 0 {vdd}
ven_start en_start 0 pwl(0 0 50n 0 50.1n {vdd})
xbias_start en_start vmid_start ibias_start vdd_start 0 bias
xcp_start 0 vdd_start 0 vdd_start 0 0 0 0 en_start 0 ibias_start vp_start vmid_start vdd_start 0 chargepump

.option method=trap trtol=1 reltol=1e-4
.control
* PUMP CURRENTS
op
let icp_up_min_ua = i(vshort)*1e6
echo icp_up_min_ua = $&icp_up_min_ua
alterparam up=0
alterparam dn=1
reset
op
let icp_dn_min_ua = -i(vshort)*1e6
echo icp_dn_min_ua = $&icp_dn_min_ua
alterparam trim_bits=1
reset
op
let icp_dn_max_ua = -i(vshort)*1e6
echo icp_dn_max_ua = $&icp_dn_max_ua
alterparam up=1
alterparam dn=0
reset
op
let icp_up_max_ua = i(vshort)*1e6
echo icp_up_max_ua = $&icp_up_max_ua

* RESET PULSE AND POWER
tran 200p 1.1u
let supply = v(vdd_pump)[0]
let half = supply/2
meas tran upb_fall when v(UPB)=half fall=1 td=0.98u
meas tran upb_rise when v(UPB)=half rise=1 td=0.98u
meas tran dn_rise when v(DN)=half rise=1 td=0.98u
meas tran dn_fall when v(DN)=half fall=1 td=0.98u
* both pump switches conduct from the later turn-on to the earlier turn-off
let start = upb_fall
if dn_rise > upb_fall
  let start = dn_rise
end
let stop = upb_rise
if dn_fall < upb_rise
  let stop = dn_fall
end
let reset_ps = (stop - start)*1e12
echo reset_ps = $&reset_ps
meas tran pump_current avg i(vdd_pump) from=0.89u to=1.09u
meas tran bias_current avg i(vdd_bias) from=0.89u to=1.09u
let power_pfd_pump_mw = -pump_current*supply*1e3
let power_bias_mw = -bias_current*supply*1e3
echo power_pfd_pump_mw = $&power_pfd_pump_mw
echo power_bias_mw = $&power_bias_mw
meas tran vmid_final find v(vmid_start) at=1.09u
let vmid_error_mv = (vmid_final - half)*1e3
echo vmid_error_mv = $&vmid_error_mv
let vmid_distance = abs(v(vmid_start) - vmid_final)
let band = 0.01*half
meas tran vmid_settled when vmid_distance=band cross=last
let vmid_settle_ns = (vmid_settled - 50n)*1e9
echo vmid_settle_ns = $&vmid_settle_ns
rusage time
.endc
.end
