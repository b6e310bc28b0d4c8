Gyrerail late decision against the DAC window
.include $ROOT/netlist/core.spice

* The input is a coarse value in whole microvolts plus a fine offset in nanovolts. Each stays a short
* number, so it reaches alterparam exactly, where one value near a 1.5 mV trip point would keep only six
* significant digits and lose the nanovolts.
.param coarse_uv=0 fine_nv=0 vzero=-50m
.param vx={coarse_uv*1e-6 + fine_nv*1e-9}

* supply and clock
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
rclk clksrc clk 50
vrst rst 0 pwl(0 {vdd} 12.6n {vdd} 12.7n 0)

* bias block with its reference
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
xbias vref ibias_gm ibias_int1 ibias_int2 ibias vcm vsw rst vdd 0 bias

* DAC outputs held at the o1 common mode
vdacp dacp 0 1.1
vdacn dacn 0 1.1

* integrator 2's output impedance, Rz and C2 per side, with the input step at the bottom plates
* A strong decision in the first period reaches q when rst falls, and the decision under test follows in
* the second. The step comes after the first decision has regenerated.
vstepp botp 0 pwl(0 {vzero/2} 10.6n {vzero/2} 11.6n {vx/2})
vstepn botn 0 pwl(0 {-vzero/2} 10.6n {-vzero/2} 11.6n {-vx/2})
vcmp refp botp 1.1
vcmn refn botn 1.1
rdcp o2p refp 1G
rdcn o2n refn 1G
rzp o2p zp 1.67k
rzn o2n zn 1.67k
c2p zp botp 16.4p
c2n zn botn 16.4p
cwp o2p 0 40f
cwn o2n 0 40f

xcore o2p o2n clk rst dacp dacn ibias vsw q vdd 0 core
cq q 0 20f

* The decision is integrated by Gear with a 10 ps step at the default truncation tolerance. A much looser
* step makes the latch look faster than it is and flattens its curve at small inputs. The options are a
* card, because reset drops any set by the option command. The model bench runs this deck at a 20 ps step
* (tstep), which moves the trip points by 3 to 4 uV and the margins by under 10 ps (see the design notes).
.option method=gear chgtol=1e-15
.param tstep=10p
.csparam tstep={tstep}

.save v(q) v(xcore.qb) v(xcore.clkd) v(clk) v(vdd) i(vdacp) i(vdacn)

.control
let fail = 0
let period = 15.625e-9

* times of the decision under test
* Its period starts at the pin's falling edge. q is read for the bisection one period after the decision,
* just before the next falling edge, where a slow decision has long settled; read at the window, the
* bisection would settle inside the late band itself.
let tfall = 1e-9 + 1.5*period
let tsettled = 1e-9 + 2.5*period - 1e-9
let tstop = tfall + period + 0.2e-9

* Each direction has its own trip point, because the decision before moves it: a one after a strong
* zero above the trip point, and a zero after a strong one below it.
set window_open = "none"
set first_margin = 1
foreach sign 1 -1
  if $sign > 0
    alterparam vzero = -50m
    set kind = "one after a zero"
  else
    alterparam vzero = 50m
    set kind = "zero after a one"
  end

* check the bounds
  alterparam fine_nv = 0
  foreach bound -5000 5000
    alterparam coarse_uv = $bound
    reset
    tran $&tstep $&tstop 0 $&tstep
    let half = v(vdd)[0]/2
    let qv = -1
    meas tran qv find v(q) at=$&tsettled
    if qv < -0.5
      echo "error: q not measured at the bound $bound uV"
      let fail = 1
    end
    if $bound < 0
      if qv > half
        echo "error: q is not a zero at -5 mV, $kind"
        let fail = 1
      end
    else
      if qv < half
        echo "error: q is not a one at +5 mV, $kind"
        let fail = 1
      end
    end

* window opening, from the clean one
* The window opens where the steered DAC current crosses half its step, which includes the window logic
* and the switch drivers. Its edges come from clkd alone, so one clean decision gives them. Vectors go
* with their plot, so the times are kept as variables.
    if $sign > 0
      if $bound > 0
        let idiff = i(vdacp) - i(vdacn)
        let steering = abs(idiff)
        let tnext = tfall + period
        let iperiod = -1
        let topen = -1
        let tpinfall = -1
        meas tran iperiod avg idiff from=$&tfall to=$&tnext
        meas tran topen when steering=$&iperiod rise=1 from=$&tfall
        meas tran tpinfall when v(clk)=half fall=1 from=$&tfall
        let tclkd = -1
        meas tran tclkd when v(xcore.clkd)=half fall=1 from=$&tfall
        if iperiod < 0 | topen < 0 | tpinfall < 0 | tclkd < 0
          echo "error: the window opening was not measured"
          let fail = 1
        end
        let window_open = topen - tpinfall
        set window_open = "$&window_open"
        let clkd_fall = tclkd - tpinfall
        set clkd_fall = "$&clkd_fall"
        set tpinfall = "$&tpinfall"
      end
    end
    destroy all
  end

* bisect the coarse value to one microvolt
  let lo = -5000
  let hi = 5000
  while hi - lo > 1
    let mid = floor((lo + hi)/2)
    alterparam coarse_uv = $&mid
    reset
    tran $&tstep $&tstop 0 $&tstep
    let half = v(vdd)[0]/2
    let qv = -1
    meas tran qv find v(q) at=$&tsettled
    if qv < -0.5
      echo "error: q not measured in the coarse bisection"
      let fail = 1
    end
    if qv > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let coarse = lo

* bisect the fine offset to one nanovolt above the coarse value
  alterparam coarse_uv = $&coarse
  let flo = 0
  let fhi = 1000
  while fhi - flo > 1
    let mid = floor((flo + fhi)/2)
    alterparam fine_nv = $&mid
    reset
    tran $&tstep $&tstop 0 $&tstep
    let half = v(vdd)[0]/2
    let qv = -1
    meas tran qv find v(q) at=$&tsettled
    if qv < -0.5
      echo "error: q not measured in the fine bisection"
      let fail = 1
    end
    if qv > half
      let fhi = mid
    else
      let flo = mid
    end
    destroy all
  end
  let bracket = fhi - flo
  if bracket > 1
    echo "error: the bracket is wider than 1 nV, $kind"
    let fail = 1
  end
  let trip_fine = (flo + fhi)/2
  let trip_mv = coarse*1e-3 + trip_fine*1e-6
  echo "trip point, $kind: $&coarse uV + $&trip_fine nV, bracket $&bracket nV"
  if $sign > 0
    echo "trip_one_coarse_uv = $&coarse"
    echo "trip_one_fine_nv = $&trip_fine"
    echo "trip_one_bracket_nv = $&bracket"
    echo "trip_one_mv = $&trip_mv"
  else
    echo "trip_zero_coarse_uv = $&coarse"
    echo "trip_zero_fine_nv = $&trip_fine"
    echo "trip_zero_bracket_nv = $&bracket"
    echo "trip_zero_mv = $&trip_mv"
  end

* 10 nV on the other side of the trip point must give the other bit
  let other = trip_fine - $sign*10
  alterparam fine_nv = $&other
  reset
  tran $&tstep $&tstop 0 $&tstep
  let half = v(vdd)[0]/2
  let qv = -1
  meas tran qv find v(q) at=$&tsettled
  if qv < -0.5
    echo "error: q not measured 10 nV from the trip point"
    let fail = 1
  end
  if $sign > 0
    if qv > half
      echo "error: 10 nV under the trip point gives a one"
      let fail = 1
    end
  else
    if qv < half
      echo "error: 10 nV over the trip point gives a zero after a one"
      let fail = 1
    end
  end
  destroy all

* settling and charge against overdrive
* A decision has settled once q and qb are both within 10% of their rails, after the last time either
* crossed that line. One still short of it one period later counts as settling then. The first point,
* 10 nV from the trip point, gives the margin, and its charge is held against the 1 mV point's, because a
* q that settles before the window's half step may still move the charge once clkd has reached the window
* logic. Overdrives from 1 uV go on the coarse value, so that both values stay short.
  set first = 1
  foreach od 10e-9 1e-6 10e-6 100e-6 1e-3
    if $od < 1e-6
      let point_coarse = coarse
      let point_fine = trip_fine + $sign*$od*1e9
    else
      let point_coarse = coarse + $sign*$od*1e6
      let point_fine = trip_fine
    end
    alterparam coarse_uv = $&point_coarse
    alterparam fine_nv = $&point_fine
    reset
    tran $&tstep $&tstop 0 $&tstep
    let half = v(vdd)[0]/2
    let high = 0.9*v(vdd)[0]
    let low = 0.1*v(vdd)[0]
    let qv = -1
    let qbv = -1
    meas tran qv find v(q) at=$&tsettled
    meas tran qbv find v(xcore.qb) at=$&tsettled
    if qv < -0.5 | qbv < -0.5
      echo "error: q or qb not measured at $od from the trip point, $kind"
      let fail = 1
    end
    let tqsettle = tsettled
    let tqbsettle = tsettled
    if $sign > 0
      if qv < half | qbv > half
        echo "error: no one at $od over the trip point"
        let fail = 1
      end
      if qv > high
        meas tran tqsettle when v(q)=$&high rise=last from=$&tfall to=$&tsettled
      end
      if qbv < low
        meas tran tqbsettle when v(xcore.qb)=$&low fall=last from=$&tfall to=$&tsettled
      end
    else
      if qv > half | qbv < half
        echo "error: no zero at $od under the trip point"
        let fail = 1
      end
      if qv < low
        meas tran tqsettle when v(q)=$&low fall=last from=$&tfall to=$&tsettled
      end
      if qbv > high
        meas tran tqbsettle when v(xcore.qb)=$&high rise=last from=$&tfall to=$&tsettled
      end
    end
    let tsettle = (tqsettle + tqbsettle + abs(tqsettle - tqbsettle))/2
    let settle = tsettle - $tpinfall
    let signed_od = $sign*$od
    echo "settle_point = $&signed_od $&settle"
    let idiff = i(vdacp) - i(vdacn)
    let tend = tfall + period
    let qint = 1
    meas tran qint integ idiff from=$&tfall to=$&tend
    if qint > 1e-9
      echo "error: no charge measured at $od from the trip point, $kind"
      let fail = 1
    end
    let charge_pc = $sign*qint*1e12
    if $od < 1e-6
      set charge_small = "$&charge_pc"
    end
    if $od > 1e-4
      let charge_error = 100*($charge_small - charge_pc)/charge_pc
      if $sign > 0
        echo "charge_error_one_pct = $&charge_error"
        set error_one = "$&charge_error"
      else
        echo "charge_error_zero_pct = $&charge_error"
        let worst_error = (abs($error_one) + abs(charge_error) + abs(abs($error_one) - abs(charge_error)))/2
        set worst_error = "$&worst_error"
      end
    end
    if $first = 1
      let margin_ns = ($window_open - settle)*1e9
      let settle_ns = settle*1e9
      if $sign > 0
        echo "margin_one_ns = $&margin_ns"
        echo "settle_one_ns = $&settle_ns"
      else
        echo "margin_zero_ns = $&margin_ns"
        echo "settle_zero_ns = $&settle_ns"
      end
      if $first_margin = 1
        set worst = "$&margin_ns"
        set first_margin = 0
      else
        let worse = ($worst + margin_ns - abs($worst - margin_ns))/2
        set worst = "$&worse"
      end
      set first = 0
    end
    destroy all
  end
end

* report
if fail = 0
  let window_ns = $window_open*1e9
  echo "window_open_ns = $&window_ns"
  let clkd_ns = $clkd_fall*1e9
  echo "clkd_fall_ns = $&clkd_ns"
  echo "late_decision_margin_ns = $worst"
  echo "late_charge_error_pct = $worst_error"
else
  echo "error: a measurement failed, no margin printed"
end
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
