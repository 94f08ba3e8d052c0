Prescaler testbench, ratio and duty at 750 MHz and at the corner's top frequency

* SUPPLIES
vbuf_dd buf_dd 0 {vdd}
vpre_dd pre_dd 0 {vdd}
vload_dd load_dd 0 {vdd}

* RING STAND-IN
* Edges are 150 ps up to 1.33 GHz and a fifth of the period above, as a faster ring would give.
.param fin=750e6
.param tper={1/fin} tedge={min(150p, tper/5)}
vring ring 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rring ring tap 2k

* BUFFER AND ITS OTHER LOADS
xbuf tap clk buf_dd 0 buffer
cclk_out clk 0 50f
xdiv clk div load_dd load_dd load_dd load_dd 0 divider
.include $ROOT/spice/divider.spice
xpfd_in div pfd_in load_dd 0 div_buf
xflop_in div flop_in load_dd 0 div_buf
xcount_in div count_in load_dd 0 div_buf
cdiv_wire div 0 10f

* PRESCALER
xpre clk ck4 pre_dd 0 prescaler

* CK4 LOADS
* modulator clock and fine counter inputs, with the route to them
xsdm_in ck4 sdm_in load_dd 0 div_buf
xfine_in ck4 fine_in load_dd 0 div_buf
cck4_wire ck4 0 5f

* The TSPC stages float at DC, and the cold operating point does not converge
* without a shunt. 1 Tohm takes milliseconds to move a 2 fF node.
.option method=trap rshunt=1e12
.control
let settle = 4
let periods = 8
let fcap = 5e9

* Every vector is made here, in the constant plot, because one made after a run
* belongs to that run's plot and is gone once the next run starts.
let f = 750e6
let stage = 0
let fstep = 200e6
let fpass = 0
let ffail = fcap + 1
let going = 1
let half = 0
let supply = 0
let fvisit = 0
let count = 0
let ok = 0
let edge = 0
let first = 0
let tprev = 0
let hightime = 0
let j = 0
let ratio = 0
let duty = 0
let power = 0
let have_750 = 0
let have_top = 0
let ratio_750 = 0
let duty_750 = 0
let ratio_top = 0
let duty_top = 0
let fmax = 0
let margin = 0
let tstep = 0
let tstop = 0
let spare = 0
let trying = 0

while going
  alterparam fin = $&f
  let tstep = 1/f/50

  * RUN AND COUNT CHECK
  * A run holds one CK4 period more than the edges it measures, and one that ends short of them is
  * run again from a fresh start with three periods to spare, as in the divider bench.
  * Rising edges are counted on the vector before any measure, so no measure can fail.
  * ngspice has no sum(), and mean times length can land just under a whole count, so it is rounded.
  let spare = 1
  let trying = 1
  while trying
    reset
    let tstop = (settle + periods + spare) * 4 / f
    tran $&tstep $&tstop 0 $&tstep
    let half = v(pre_dd)[0]/2
    let high = v(ck4) gt half
    let points = length(high)
    let rises = high[1,points-1] * (1 - high[0,points-2])
    let count = floor(mean(rises) * length(rises) + 0.5)
    let trying = 0
    if count lt settle + periods
      if spare lt 3
        echo $&count rising edges at $&f Hz: run again with three periods to spare
        let spare = 3
        let trying = 1
      end
    end
  end
  let ok = 0
  if count ge settle + periods
    let ok = 1
    let edge = settle
    meas tran tstart when v(ck4)=$&half rise=$&edge > /dev/null
    let first = tstart
    let tprev = tstart
    let hightime = 0
    let j = 0
    while j lt periods
      let edge = edge + 1
      meas tran tnext when v(ck4)=$&half rise=$&edge > /dev/null
      meas tran tdown when v(ck4)=$&half fall=1 td=$&tprev > /dev/null
      if abs((tnext - tprev) * f - 4) gt 0.25
        let ok = 0
      end
      let hightime = hightime + tdown - tprev
      let tprev = tnext
      let j = j + 1
    end
    let ratio = (tprev - first) * f / periods
    let duty = 100 * hightime / (tprev - first)
  end

  * RESULTS AT 750 MHZ
  * The band search reaches its highest frequency at the corner's supply: 1.2 GHz at 1.71 V, 1.6 GHz at 1.8 V, 2.0 GHz at 1.89 V.
  if stage eq 0
    if count ge settle + periods
      let have_750 = 1
      let ratio_750 = ratio
      let duty_750 = duty
      meas tran ipre avg i(vpre_dd) from=$&first to=$&tprev > /dev/null
      let power = -1e3 * ipre * 2 * half
    else
      echo no ck4 at 750 MHz
    end
    let supply = 2 * half
    let fvisit = 1.6e9
    if supply lt 1.75
      let fvisit = 1.2e9
    end
    if supply gt 1.85
      let fvisit = 2.0e9
    end
    let stage = 1
    let f = fvisit
  else

    * RESULTS AT THE TOP FREQUENCY
    if stage eq 1
      if count ge settle + periods
        let have_top = 1
        let ratio_top = ratio
        let duty_top = duty
      else
        echo no ck4 at the top frequency
      end
      let stage = 2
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
        if stage eq 2
          let stage = 3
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
end

* FIGURES
if have_750
  echo ratio_750 = $&ratio_750
  echo duty_750_pct = $&duty_750
  echo power_mw = $&power
end
if have_top
  echo ratio_top = $&ratio_top
  echo duty_top_pct = $&duty_top
end
let margin = fpass / fvisit
let fmax = fpass / 1e6
echo fmax_mhz = $&fmax
echo fmax_margin = $&margin
rusage time
.endc
.end
