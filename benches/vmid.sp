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
* Events: pump enable at 600 ns, a lone 1 ns UP pulse at 1000 ns, a lone 1 ns DN pulse at
* 1200 ns, ten UP/DN pairs with REF 300 ps ahead from 1400 ns and ten with DIV ahead from 1800 ns.
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 600n 0 600.1n {vdd})
vref ref_source 0 pwl(0 0
+ 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0
+ 1201n 0 1201.1n {vdd} 1211n {vdd} 1211.1n 0
+ 1400n 0 1400.1n {vdd} 1410n {vdd} 1410.1n 0 1420n 0 1420.1n {vdd} 1430n {vdd} 1430.1n 0
+ 1440n 0 1440.1n {vdd} 1450n {vdd} 1450.1n 0 1460n 0 1460.1n {vdd} 1470n {vdd} 1470.1n 0
+ 1480n 0 1480.1n {vdd} 1490n {vdd} 1490.1n 0 1500n 0 1500.1n {vdd} 1510n {vdd} 1510.1n 0
+ 1520n 0 1520.1n {vdd} 1530n {vdd} 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ 1560n 0 1560.1n {vdd} 1570n {vdd} 1570.1n 0 1580n 0 1580.1n {vdd} 1590n {vdd} 1590.1n 0
+ 1800.3n 0 1800.4n {vdd} 1810.3n {vdd} 1810.4n 0 1820.3n 0 1820.4n {vdd} 1830.3n {vdd} 1830.4n 0
+ 1840.3n 0 1840.4n {vdd} 1850.3n {vdd} 1850.4n 0 1860.3n 0 1860.4n {vdd} 1870.3n {vdd} 1870.4n 0
+ 1880.3n 0 1880.4n {vdd} 1890.3n {vdd} 1890.4n 0 1900.3n 0 1900.4n {vdd} 1910.3n {vdd} 1910.4n 0
+ 1920.3n 0 1920.4n {vdd} 1930.3n {vdd} 1930.4n 0 1940.3n 0 1940.4n {vdd} 1950.3n {vdd} 1950.4n 0
+ 1960.3n 0 1960.4n {vdd} 1970.3n {vdd} 1970.4n 0 1980.3n 0 1980.4n {vdd} 1990.3n {vdd} 1990.4n 0)
vdiv div_source 0 pwl(0 0
+ 1001n 0 1001.1n {vdd} 1011n {vdd} 1011.1n 0
+ 1200n 0 1200.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1400.3n 0 1400.4n {vdd} 1410.3n {vdd} 1410.4n 0 1420.3n 0 1420.4n {vdd} 1430.3n {vdd} 1430.4n 0
+ 1440.3n 0 1440.4n {vdd} 1450.3n {vdd} 1450.4n 0 1460.3n 0 1460.4n {vdd} 1470.3n {vdd} 1470.4n 0
+ 1480.3n 0 1480.4n {vdd} 1490.3n {vdd} 1490.4n 0 1500.3n 0 1500.4n {vdd} 1510.3n {vdd} 1510.4n 0
+ 1520.3n 0 1520.4n {vdd} 1530.3n {vdd} 1530.4n 0 1540.3n 0 1540.4n {vdd} 1550.3n {vdd} 1550.4n 0
+ 1560.3n 0 1560.4n {vdd} 1570.3n {vdd} 1570.4n 0 1580.3n 0 1580.4n {vdd} 1590.3n {vdd} 1590.4n 0
+ 1800n 0 1800.1n {vdd} 1810n {vdd} 1810.1n 0 1820n 0 1820.1n {vdd} 1830n {vdd} 1830.1n 0
+ 1840n 0 1840.1n {vdd} 1850n {vdd} 1850.1n 0 1860n 0 1860.1n {vdd} 1870n {vdd} 1870.1n 0
+ 1880n 0 1880.1n {vdd} 1890n {vdd} 1890.1n 0 1900n 0 1900.1n {vdd} 1910n {vdd} 1910.1n 0
+ 1920n 0 1920.1n {vdd} 1930n {vdd} 1930.1n 0 1940n 0 1940.1n {vdd} 1950n {vdd} 1950.1n 0
+ 1960n 0 1960.1n {vdd} 1970n {vdd} 1970.1n 0 1980n 0 1980.1n {vdd} 1990n {vdd} 1990.1n 0)

* TRIMS 0 AND 15
xlow ref_source div_source en_source 0 0 0 0 vp_low vmid_low vdd vmid_slice
xhigh ref_source div_source en_source vdd vdd vdd vdd vp_high vmid_high vdd vmid_slice
* The DC solution can put VP and VMID far outside the rails, so both start at mid-rail.
.ic v(vp_low)={vdd/2} v(vmid_low)={vdd/2} v(vp_high)={vdd/2} v(vmid_high)={vdd/2}

.option method=trap trtol=1 reltol=1e-4
.control
tran 20p 2200n
linearize

* WORST EXCURSION, SETTLING AND OFFSET
* Each event is compared with the mean of VMID from 6 to 4 ns before it. Settling counts from
* the event's last edge to the last sample outside the 1 mV band. The offset from VDD/2 is
* taken from 990 to 995 ns, with the pump enabled and idle.
let step_mv = 0
let settle_ns = 0
let enable_mv = 0
let enable_settle_ns = 0
let offset_mv = 0
foreach node vmid_low vmid_high
  let quiet = (time ge 990n)*(time le 995n)
  let offset = 1e3*mean((v($node) - v(vdd)/2)*quiet)/mean(quiet)
  if abs(offset) > abs(offset_mv)
    let offset_mv = offset
  end
  foreach event 600 1000 1200 1400 1800
    let start = $event*1e-9
    let stop = start + 200n
    let last_edge = start + 1n
    if $event = 600
      let stop = start + 400n
      let last_edge = start
    end
    if $event > 1300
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
    if $event = 600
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
