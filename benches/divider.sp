Divider testbench, N = 10 and 15, sweep to the highest counting frequency

* SUPPLIES
vbuf_dd buf_dd 0 {vdd}
vdiv_dd div_dd 0 {vdd}
vload_dd load_dd 0 {vdd}

* RING STAND-IN
* Edges are 150 ps up to 1.33 GHz and a fifth of the period above, as a faster ring would give.
.param fin=750e6
.param tper={1/fin} tedge={min(150p, tper/5)}
vring ring 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rring ring tap 2k

* BUFFER AND ITS LOADS
xbuf tap clk buf_dd 0 buffer
cclk_out clk 0 50f
xpre clk ck4 load_dd 0 prescaler
xsdm_in ck4 sdm_in load_dd 0 div_buf
xfine_in ck4 fine_in load_dd 0 div_buf
cck4_wire ck4 0 5f

* DIVIDER
.param n=15
.param code={n-8}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vp0 p0_src 0 {vdd*bit0}
vp1 p1_src 0 {vdd*bit1}
vp2 p2_src 0 {vdd*bit2}
rp0 p0_src p0 1k
rp1 p1_src p1 1k
rp2 p2_src p2 1k
xdiv clk div p0 p1 p2 div_dd 0 divider
.include $ROOT/spice/divider.spice

* DIV LOADS
* PFD, sampling flop and div counter inputs, with the route to them
xpfd_in div pfd_in load_dd 0 div_buf
xflop_in div flop_in load_dd 0 div_buf
xcount_in div count_in load_dd 0 div_buf
cdiv_wire div 0 10f

* The TSPC stages float at DC, and the cold operating point does not converge
* without a shunt. 1 Tohm takes milliseconds to move a 2 fF node.
.option method=trap rshunt=1e12
.control
* Two rising edges of DIV settle a run. Against four, the runs at the three corners (2026-12-23)
* read the same counts, ratios and highest frequencies, the duty within 0.001 points and the power
* within 0.02%.
let settle = 2
let periods = 8
* The frequency search checks the count over four periods a run. Against eight,
* the run at typical (2026-12-24) found the same highest frequencies.
let search_periods = 4
let measured = 0
let fcap = 4e9

* Every vector is made here, in the constant plot, because one made after a run
* belongs to that run's plot and is gone once the next run starts.
let f = 0
let stage = 0
let fstep = 0
let fpass = 0
let ffail = 0
let going = 0
let half = 0
let count = 0
let ok = 0
let edge = 0
let tprev = 0
let hightime = 0
let j = 0
let ratio = 0
let duty = 0
let first = 0
let have_15 = 0
let have_10 = 0
let ratio_15 = 0
let ratio_10 = 0
let duty_15 = 0
let duty_10 = 0
let power_15 = 0
let power_10 = 0
let fmax_15 = 0
let fmax_10 = 0
let supply = 0
let fvisit = 0
let fmax = 0
let margin = 0
let tstep = 0
let tstop = 0
let spare = 0
let trying = 0
let broken = 0

* A ratio that counts wrong at 750 MHz fails its row, and the remaining ratios and the
* search are not run, because a highest frequency of a divider that miscounts means nothing.
foreach nn 10 15
  alterparam n = $nn
  let f = 750e6
  let stage = 0
  let fstep = 200e6
  let fpass = 0
  let ffail = fcap + 1
  let going = 1 - broken
  while going
    alterparam fin = $&f
    let tstep = 1/f/50
    let measured = periods
    if stage gt 0
      let measured = search_periods
    end

    * RUN AND COUNT CHECK
    * A run holds one output period more than the edges it measures. The first rising edge of DIV
    * came 0.3 to 1.3 periods after the start (three corners, 2026-12-23), so a run that ends short of
    * its edges is run again from a fresh start with three periods to spare, and a late start is not
    * taken for a miss.
    * Rising edges are counted on the vector before any measure, so no measure can fail.
    * ngspice has no sum(), and mean times length can land just under a whole count, so it is rounded.
    let spare = 1
    let trying = 1
    while trying
      reset
      let tstop = (settle + measured + spare) * $nn / f
      tran $&tstep $&tstop 0 $&tstep
      let half = v(div_dd)[0]/2
      let high = v(div) gt half
      let points = length(high)
      let rises = high[1,points-1] * (1 - high[0,points-2])
      let count = floor(mean(rises) * length(rises) + 0.5)
      let trying = 0
      if count lt settle + measured
        if spare lt 3
          echo $&count rising edges at $&f Hz for N $nn: run again with three periods to spare
          let spare = 3
          let trying = 1
        end
      end
    end
    let ok = 0
    if count ge settle + measured
      let ok = 1
      let edge = settle
      meas tran tstart when v(div)=$&half rise=$&edge > /dev/null
      let first = tstart
      let tprev = tstart
      let hightime = 0
      let j = 0
      while j lt measured
        let edge = edge + 1
        meas tran tnext when v(div)=$&half rise=$&edge > /dev/null
        meas tran tdown when v(div)=$&half fall=1 td=$&tprev > /dev/null
        if abs((tnext - tprev) * f - $nn) gt 0.25
          let ok = 0
        end
        let hightime = hightime + tdown - tprev
        let tprev = tnext
        let j = j + 1
      end
      let ratio = (tprev - first) * f / measured
      let duty = 100 * hightime / (tprev - first)
      meas tran idiv avg i(vdiv_dd) from=$&first to=$&tprev > /dev/null
    end

    * RESULTS AT 750 MHZ
    if stage eq 0
      if count ge settle + periods
        let have_$nn = 1
        let ratio_$nn = ratio
        let duty_$nn = duty
        let power_$nn = -1e3 * idiv * 2 * half
      else
        echo no divided clock at 750 MHz for N = $nn
      end
      if ok eq 0
        echo N = $nn does not count right at 750 MHz: the rest of the deck is not run
        let broken = 1
        let going = 0
      end
      let stage = 1
      let f = 400e6
    else

      * FREQUENCY SEARCH
      * Coarse 200 MHz steps up to the first miss, then 50 MHz steps from the last pass.
      * The search ends at fcap, so a result equal to fcap is a lower bound.
      if ok
        let fpass = f
        let f = f + fstep
      else
        let ffail = f
        if stage eq 1
          let stage = 2
          let fstep = 50e6
          let f = fpass + fstep
        else
          let going = 0
        end
      end
      if f ge ffail
        let going = 0
      end
      if f gt fcap
        let going = 0
      end
      if fpass eq 0
        let going = 0
      end
    end
  end
  let fmax_$nn = fpass
end

* FIGURES
* The band search reaches its highest frequency at the corner's supply: 1.2 GHz at 1.71 V, 1.6 GHz at 1.8 V, 2.0 GHz at 1.89 V.
let supply = 2 * half
let fvisit = 1.6e9
if supply lt 1.75
  let fvisit = 1.2e9
end
if supply gt 1.85
  let fvisit = 2.0e9
end
if have_15
  echo div_ratio_n15 = $&ratio_15
  echo div_duty_pct = $&duty_15
  echo div_power_mw = $&power_15
end
if have_10
  echo div_ratio_n10 = $&ratio_10
end
if broken eq 0
  let fmax = fmax_15
  if fmax_10 lt fmax
    let fmax = fmax_10
  end
  let fmax_15 = fmax_15 / 1e6
  let fmax_10 = fmax_10 / 1e6
  let margin = fmax / fvisit
  let fmax = fmax / 1e6
  echo div_fmax_n15_mhz = $&fmax_15
  echo div_fmax_n10_mhz = $&fmax_10
  echo div_fmax_mhz = $&fmax
  echo div_fmax_margin = $&margin
end
rusage time
.endc
.end
