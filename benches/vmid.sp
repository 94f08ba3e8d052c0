vmid stiffness under pump pulses and pump enable, trims 0 and 15

.subckt vmid_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends

* One detector slice as in the loop, with its own bias block.
.subckt vmid_slice ref_source div_source en_source T0 T1 T2 T3 VP VMID vdd
rref ref_source ref_drive 100
rdiv div_source div_drive 100
ren en_source en_drive 100
xref_driver ref_drive REF vdd 0 vmid_driver
xdiv_driver div_drive DIV vdd 0 vmid_driver
xen_driver en_drive EN vdd 0 vmid_driver
xpfd REF DIV UP UPB DN DNB vdd 0 pfd
xcp UP UPB DN DNB T0 T1 T2 T3 EN 0 IBIAS VP VMID vdd 0 chargepump
xbias vdd VMID IBIAS vdd 0 bias
* load estimates: five proportional-cell gates of the DCO, VMID wire to the pump
cgates VP 0 12f
cwire VMID 0 8f
.ends

* SOURCES
* Events: pump enable at 300 ns, a lone 1 ns UP pulse at 700 ns, a lone 1 ns DN pulse at
* 900 ns, ten UP/DN pairs with REF 300 ps ahead from 1100 ns and ten with DIV ahead from 1500 ns.
* VMID stood within 1 uV of its rest from 200 ns and each event's tail fell under 1 uV in about
* 150 ns (tt_027C_1v80, by hand on 2026-12-23), so the run ends with the last event's window.
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 300n 0 300.1n {vdd})
vref ref_source 0 pwl(0 0
+ 700n 0 700.1n {vdd} 710n {vdd} 710.1n 0
+ 901n 0 901.1n {vdd} 911n {vdd} 911.1n 0
+ 1100n 0 1100.1n {vdd} 1110n {vdd} 1110.1n 0 1120n 0 1120.1n {vdd} 1130n {vdd} 1130.1n 0
+ 1140n 0 1140.1n {vdd} 1150n {vdd} 1150.1n 0 1160n 0 1160.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1180n 0 1180.1n {vdd} 1190n {vdd} 1190.1n 0 1200n 0 1200.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1220n 0 1220.1n {vdd} 1230n {vdd} 1230.1n 0 1240n 0 1240.1n {vdd} 1250n {vdd} 1250.1n 0
+ 1260n 0 1260.1n {vdd} 1270n {vdd} 1270.1n 0 1280n 0 1280.1n {vdd} 1290n {vdd} 1290.1n 0
+ 1500.3n 0 1500.4n {vdd} 1510.3n {vdd} 1510.4n 0 1520.3n 0 1520.4n {vdd} 1530.3n {vdd} 1530.4n 0
+ 1540.3n 0 1540.4n {vdd} 1550.3n {vdd} 1550.4n 0 1560.3n 0 1560.4n {vdd} 1570.3n {vdd} 1570.4n 0
+ 1580.3n 0 1580.4n {vdd} 1590.3n {vdd} 1590.4n 0 1600.3n 0 1600.4n {vdd} 1610.3n {vdd} 1610.4n 0
+ 1620.3n 0 1620.4n {vdd} 1630.3n {vdd} 1630.4n 0 1640.3n 0 1640.4n {vdd} 1650.3n {vdd} 1650.4n 0
+ 1660.3n 0 1660.4n {vdd} 1670.3n {vdd} 1670.4n 0 1680.3n 0 1680.4n {vdd} 1690.3n {vdd} 1690.4n 0)
vdiv div_source 0 pwl(0 0
+ 701n 0 701.1n {vdd} 711n {vdd} 711.1n 0
+ 900n 0 900.1n {vdd} 910n {vdd} 910.1n 0
+ 1100.3n 0 1100.4n {vdd} 1110.3n {vdd} 1110.4n 0 1120.3n 0 1120.4n {vdd} 1130.3n {vdd} 1130.4n 0
+ 1140.3n 0 1140.4n {vdd} 1150.3n {vdd} 1150.4n 0 1160.3n 0 1160.4n {vdd} 1170.3n {vdd} 1170.4n 0
+ 1180.3n 0 1180.4n {vdd} 1190.3n {vdd} 1190.4n 0 1200.3n 0 1200.4n {vdd} 1210.3n {vdd} 1210.4n 0
+ 1220.3n 0 1220.4n {vdd} 1230.3n {vdd} 1230.4n 0 1240.3n 0 1240.4n {vdd} 1250.3n {vdd} 1250.4n 0
+ 1260.3n 0 1260.4n {vdd} 1270.3n {vdd} 1270.4n 0 1280.3n 0 1280.4n {vdd} 1290.3n {vdd} 1290.4n 0
+ 1500n 0 1500.1n {vdd} 1510n {vdd} 1510.1n 0 1520n 0 1520.1n {vdd} 1530n {vdd} 1530.1n 0
+ 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0 1560n 0 1560.1n {vdd} 1570n {vdd} 1570.1n 0
+ 1580n 0 1580.1n {vdd} 1590n {vdd} 1590.1n 0 1600n 0 1600.1n {vdd} 1610n {vdd} 1610.1n 0
+ 1620n 0 1620.1n {vdd} 1630n {vdd} 1630.1n 0 1640n 0 1640.1n {vdd} 1650n {vdd} 1650.1n 0
+ 1660n 0 1660.1n {vdd} 1670n {vdd} 1670.1n 0 1680n 0 1680.1n {vdd} 1690n {vdd} 1690.1n 0)

* TRIMS 0 AND 15
xlow ref_source div_source en_source 0 0 0 0 vp_low vmid_low vdd vmid_slice
xhigh ref_source div_source en_source vdd vdd vdd vdd vp_high vmid_high vdd vmid_slice
* The DC solution can put VP and VMID far outside the rails, so both start at mid-rail.
.ic v(vp_low)={vdd/2} v(vmid_low)={vdd/2} v(vp_high)={vdd/2} v(vmid_high)={vdd/2}

.option method=trap trtol=1 reltol=1e-4
.control
* Against 20 ps steps, 50 ps moved every figure by 0.4% or less at typical
* (by hand, 2026-12-24).
tran 50p 1700n
linearize

* WORST EXCURSION, SETTLING AND OFFSET
* Each event is compared with the mean of VMID from 6 to 4 ns before it. Settling counts from
* the event's last edge to the last sample outside the 1 mV band. The offset from VDD/2 is
* taken from 690 to 695 ns, with the pump enabled and idle.
let step_mv = 0
let settle_ns = 0
let enable_mv = 0
let enable_settle_ns = 0
let offset_mv = 0
foreach node vmid_low vmid_high
  let quiet = (time ge 690n)*(time le 695n)
  let offset = 1e3*mean((v($node) - v(vdd)/2)*quiet)/mean(quiet)
  if abs(offset) > abs(offset_mv)
    let offset_mv = offset
  end
  foreach event 300 700 900 1100 1500
    let start = $event*1e-9
    let stop = start + 200n
    let last_edge = start + 1n
    if $event = 300
      let stop = start + 400n
      let last_edge = start
    end
    if $event > 1000
      let last_edge = start + 180.4n
    end
    let before = (time ge start - 6n)*(time le start - 4n)
    let rest = mean(v($node)*before)/mean(before)
    let deviation = (v($node) - rest)*(time ge start)*(time le stop)
    let excursion = 1e3*vecmax(deviation)
    if -1e3*vecmin(deviation) > excursion
      let excursion = -1e3*vecmin(deviation)
    end
    let outside = (abs(deviation) gt 1m)*(time ge last_edge)
    let settling = 1e9*(vecmax(time*outside) - last_edge)
    if settling < 0
      let settling = 0
    end
    if $event = 300
      if excursion > enable_mv
        let enable_mv = excursion
      end
      if settling > enable_settle_ns
        let enable_settle_ns = settling
      end
    else
      if excursion > step_mv
        let step_mv = excursion
      end
      if settling > settle_ns
        let settle_ns = settling
      end
    end
  end
end
echo vmid_step_mv = $&step_mv
echo vmid_settle_ns = $&settle_ns
echo vmid_enable_mv = $&enable_mv
echo vmid_enable_settle_ns = $&enable_settle_ns
echo vmid_offset_mv = $&offset_mv
rusage time
.endc
.end
