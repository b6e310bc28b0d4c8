Gyrerail DAC charge against latch overdrive
.include $ROOT/netlist/core.spice

.param vx=0 vzero=-50m

* Supply and clock
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
Rclk clksrc clk 50
* rst falls with the first falling clock edge, so the first decision's window is whole and the decision under
* test follows a full period of the opposite bit
Vrst rst 0 pwl(0 {vdd} 8.8n {vdd} 8.9n 0)

* Bias block with its reference
Vref_source vref_drive 0 0.9
Rref_source vref_drive vref 5k
Xbias vref ibias_gm ibias_int1 ibias_int2 ibias vcm vsw rst vdd 0 bias

* DAC outputs held at the o1 common mode
Vdacp dacp 0 1.1
Vdacn dacn 0 1.1

* Second integrator output impedance, Rz and C2 per side
* The input step is applied at the bottom plates, so it reaches the latch at once and kickback stays on C2.
* A strong decision in the first period reaches q when rst falls, and the decision under test follows in
* the second.
Vstepp botp 0 pwl(0 {vzero/2} 10.6n {vzero/2} 11.6n {vx/2})
Vstepn botn 0 pwl(0 {-vzero/2} 10.6n {-vzero/2} 11.6n {-vx/2})
Vcmp refp botp 1.1
Vcmn refn botn 1.1
Rdcp o2p refp 1G
Rdcn o2n refn 1G
Rzp o2p zp 1.67k
Rzn o2n zn 1.67k
C2p zp botp 16.4p
C2n zn botn 16.4p
Cwp o2p 0 40f
Cwn o2n 0 40f

Xcore o2p o2n clk rst dacp dacn ibias vsw q vdd 0 core
Cq q 0 20f

* Gear as a card, because reset drops any option set by the option command
.option method=gear

.control
let fail = 0

* Sample q after the decision under test
let tq2 = 1e-9 + 1.75*15.625e-9

* Check the bisection bounds
set lo = -5e-3
set hi = 5e-3
alterparam vx = $lo
reset
tran 10p 30n
let qv = -1
meas tran qv find v(q) at=$&tq2
let half = v(vdd)[0]/2
if qv > half
  echo "error: q is one at the lower bound"
  let fail = 1
end
destroy all
alterparam vx = $hi
reset
tran 10p 30n
let qv = -1
meas tran qv find v(q) at=$&tq2
let half = v(vdd)[0]/2
if qv < half
  echo "error: q is zero at the upper bound"
  let fail = 1
end
destroy all

* Bisect for the trip point
let step = 0
while step < 12
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vx = $midv
  reset
  tran 10p 30n
  let qv = -1
  meas tran qv find v(q) at=$&tq2
  let half = v(vdd)[0]/2
  if qv < -0.5
    echo "error: q not measured during bisection"
    let fail = 1
  end
  if qv > half
    set hi = $midv
  else
    set lo = $midv
  end
  destroy all
  let step = step + 1
end
let trip = ($lo + $hi)/2
set tripv = "$&trip"
echo "trip point found at $tripv V"

* Measure the charge of a one after a zero at each overdrive
* Charges are kept as deviations from the first one, because echoed values carry six digits.
set devmin = 1e9
set devmax = -1e9
set qsum = 0
set nrun = 0
foreach od 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 50e-3
  let vin = $tripv + $od
  set vinv = "$&vin"
  alterparam vx = $vinv
  reset
  tran 10p 59n
  let half = v(vdd)[0]/2
  let idiff = i(vdacp) - i(vdacn)
* Integrate the excess over a fixed current, because measured values keep only six digits
  let iexcess = idiff - 110e-6
* The period starts at the falling pin edge, so that a slow delay line at a cold corner keeps the
* whole window inside it
  let t1 = 1e-9 + 1.5*15.625e-9
  let t2 = t1 + 15.625e-9
  let t3 = t2 + 15.625e-9
  let q1v = -1
  let qexcess = -1
  let qnextexcess = -1
  meas tran q1v find v(q) at=$&tq2
  meas tran qexcess integ iexcess from=$&t1 to=$&t2
  meas tran qnextexcess integ iexcess from=$&t2 to=$&t3
  let qone = qexcess + 110e-6*(t2 - t1)
  let qnext = qnextexcess + 110e-6*(t3 - t2)
  if q1v < half
    echo "error: no one at overdrive $od"
    let fail = 1
  end
  if qexcess < -0.5
    echo "error: charge not measured at overdrive $od"
    let fail = 1
  end
  let qpc = qone*1e12
  echo "overdrive $od V: charge $&qpc pC"
  if $nrun = 0
    set qfirst = "$&qpc"
  end
  let dev = 1e6*(qpc - $qfirst)/$qfirst
  echo "overdrive $od V: $&dev ppm from the first"
  let prevmin = $devmin
  let prevmax = $devmax
  let newmin = (dev + prevmin - abs(dev - prevmin))/2
  let newmax = (dev + prevmax + abs(dev - prevmax))/2
  let newsum = $qsum + qpc
  set devmin = "$&newmin"
  set devmax = "$&newmax"
  set qsum = "$&newsum"
  let newn = $nrun + 1
  set nrun = "$&newn"

* Keep the one after a one and the timing from the 10 mV run
* The window edges are read in the DAC current, where the steered difference crosses half its value,
* so that they include the window logic and the switch drivers.
  if $od = 10e-3
    let tq3 = tq2 + 15.625e-9
    let q3v = -1
    meas tran q3v find v(q) at=$&tq3
    if q3v < half
      echo "error: no second one at overdrive $od"
      let fail = 1
    end
    let ratio = 100*(qnext - qone)/qone
    set oneafterone = "$&ratio"
    let tpin = 1e-9 + 1.5*15.625e-9
    let tnext = tpin + 15.625e-9
* The mean over the period is half the steered step and ignores the spikes at the switching edges.
    let iperiod = -1
    meas tran iperiod avg idiff from=$&tpin to=$&tnext
    let threshold = iperiod
    let steering = abs(idiff)
    let topen = -1
    let tpinfall = -1
    let tqrise = -1
    let tqbfall = -1
    let tclose = -1
    let tlatch = -1
    meas tran topen when steering=$&threshold rise=1 from=$&tpin
    meas tran tpinfall when v(clk)=half fall=1 from=$&tpin
    meas tran tqrise when v(q)=half rise=1 from=$&tpin
    meas tran tqbfall when v(xcore.qb)=half fall=1 from=$&tpin
    let tpast = topen + 1e-9
    meas tran tclose when steering=$&threshold fall=1 from=$&tpast
    let tclose0 = 1e-9 + 2*15.625e-9
    meas tran tlatch when v(xcore.clks)=half rise=1 from=$&tclose0
    let tflat1 = topen + 1e-9
    let tflat2 = tclose - 1e-9
    let isteer = -1
    meas tran isteer avg idiff from=$&tflat1 to=$&tflat2
    if topen < 0 | tpinfall < 0 | tqrise < 0 | tqbfall < 0 | tclose < 0 | tlatch < 0 | isteer < 0 | iperiod < 0
      echo "error: a window edge or the steered current was not measured"
      let fail = 1
    end
    let tqlast = (tqrise + tqbfall + abs(tqrise - tqbfall))/2
    let margin = (topen - tqlast)*1e9
    let deltav = (tlatch - tclose)*1e9
    let tcq = (tqlast - tpinfall)*1e9
    let tdf = (topen - tpinfall)*1e9
    let width = (tclose - topen)*1e9
    set marginv = "$&margin"
    set deltavv = "$&deltav"
    set tcqv = "$&tcq"
    set tdv = "$&tdf"
    set widthv = "$&width"
    let idac = isteer*1e6
    set idacv = "$&idac"
  end
  destroy all
end

* Measure the charge of a zero after a one at 10 mV under the trip point
alterparam vzero = 50m
let vin = $tripv - 10e-3
set vinv = "$&vin"
alterparam vx = $vinv
reset
tran 10p 44n
let half = v(vdd)[0]/2
let idiff = i(vdacp) - i(vdacn)
let iexcess = idiff + 110e-6
let t1 = 1e-9 + 1.5*15.625e-9
let t2 = t1 + 15.625e-9
let q1v = 10
let qzexcess = 1
meas tran q1v find v(q) at=$&tq2
meas tran qzexcess integ iexcess from=$&t1 to=$&t2
if q1v > half | qzexcess > 0.5
  echo "error: no zero after a one"
  let fail = 1
end
let qzero = -(qzexcess - 110e-6*(t2 - t1))*1e12
set qzerov = "$&qzero"
destroy all
alterparam vzero = -50m

* Compare the charge with the steered current
* A DAC gated from the latch instead of the flip-flop loses its charge when the latch resets mid-window,
* and a window taken from the wrong clock loses the flip-flop's delay.
let mean = $qsum/$nrun
let variation = 1e-4*($devmax - $devmin)*$qfirst/mean
let expected = $idacv*1e-6*15.625e-9/2*1e12
let share = 0
if expected > 0
  let share = mean/expected
else
  echo "error: no steered current"
  let fail = 1
end

* Report
if fail = 0
  echo "variation_pct = $&variation"
  echo "charge_pc = $&mean"
  echo "charge_share = $&share"
  let zero_one = 100*($qzerov - mean)/mean
  echo "charge_zero_pc = $qzerov"
  echo "zero_minus_one_pct = $&zero_one"
  echo "one_after_one_pct = $oneafterone"
  echo "td_minus_tcq_ns = $marginv"
  echo "delta_ns = $deltavv"
  echo "td_ns = $tdv"
  echo "tcq_ns = $tcqv"
  echo "window_ns = $widthv"
  let tripmv = trip*1e3
  echo "trip_mv = $&tripmv"
  echo "idac_ua = $idacv"
else
  echo "error: a measurement failed, no figures printed"
end
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
