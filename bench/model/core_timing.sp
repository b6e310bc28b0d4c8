Gyrerail model: DAC charge and window edges
* The extracted core as in the DAC charge bench: integrator 2's output impedance drives the latch. A one
* after a strong zero at 10 mV and the one after it give the charge of a one, the excess charge of a
* repeated one and the window's edges, and a zero after a strong one at -10 mV gives the charge of a zero.
* Both inputs lie beyond the +/-5 mV bounds within which the late-decision bench finds the chain's trip
* points, so each decision settles before its window.

.param vx=10m vbefore=-50m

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
vstepp botp 0 pwl(0 {vbefore/2} 21.6n {vbefore/2} 22.6n {vx/2})
vstepn botn 0 pwl(0 {-vbefore/2} 21.6n {-vbefore/2} 22.6n {-vx/2})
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

* Gear and the charge tolerance as a card, because reset drops any option set by the option command. The
* latch's inner nodes hold a few fC, under the default charge tolerance.
.option method=gear chgtol=1e-15

.control
let fail = 0
let period = 15.625e-9

* q is read after the decision under test, and its period's charge from the pin's falling edge
let tq2 = 1e-9 + 2.75*period
let t1 = 1e-9 + 2.5*period
let t2 = t1 + period
let t3 = t2 + period
let tq3 = tq2 + period

* a one after a zero, then a one after a one
tran 10p 75n
let half = v(vdd)[0]/2
let idiff = i(vdacp) - i(vdacn)
let q1v = -1
let q3v = -1
let qone = -1
let qnext = -1
meas tran q1v find v(q) at=$&tq2
meas tran q3v find v(q) at=$&tq3
meas tran qone integ idiff from=$&t1 to=$&t2
meas tran qnext integ idiff from=$&t2 to=$&t3
if q1v < half | q3v < half | qone < 0 | qnext < 0
  echo "error: no one after a zero and a one after a one at 10 mV"
  let fail = 1
end
let ratio = (qnext - qone)/qone
set qonev = "$&qone"
set oneafterone = "$&ratio"

* window edges, where the steered difference crosses half its value
let iperiod = -1
meas tran iperiod avg idiff from=$&t1 to=$&t2
let steering = abs(idiff)
let topen = -1
let tpinfall = -1
let tqrise = -1
let tqbfall = -1
let tclose = -1
let tlatchnext = -1
meas tran topen when steering=$&iperiod rise=1 from=$&t1
meas tran tpinfall when v(clk)=half fall=1 from=$&t1
meas tran tqrise when v(q)=half rise=1 from=$&t1
meas tran tqbfall when v(xcore.qb)=half fall=1 from=$&t1
let tpast = topen + 1e-9
meas tran tclose when steering=$&iperiod fall=1 from=$&tpast
let tnextrise = 1e-9 + 3*period
meas tran tlatchnext when v(xcore.clks)=half rise=1 from=$&tnextrise
let tflat1 = topen + 1e-9
let tflat2 = tclose - 1e-9
let isteer = -1
meas tran isteer avg idiff from=$&tflat1 to=$&tflat2
if topen < 0 | tpinfall < 0 | tqrise < 0 | tqbfall < 0 | tclose < 0 | tlatchnext < 0 | isteer < 0 | iperiod < 0
  echo "error: a window edge or the steered current was not measured"
  let fail = 1
end
let tqlast = (tqrise + tqbfall + abs(tqrise - tqbfall))/2
let td = topen - tpinfall
let width = tclose - topen
let delta = tlatchnext - tclose
let tcq = tqlast - tpinfall
set tdv = "$&td"
set widthv = "$&width"
set deltav = "$&delta"
set tcqv = "$&tcq"
set isteerv = "$&isteer"
destroy all

* a zero after a one at -10 mV
alterparam vbefore = 50e-3
alterparam vx = -10e-3
reset
tran 10p 57n
let half = v(vdd)[0]/2
let idiff = i(vdacp) - i(vdacn)
let q1v = 10
let qzero = 1
meas tran q1v find v(q) at=$&tq2
meas tran qzero integ idiff from=$&t1 to=$&t2
if q1v > half | qzero > 0
  echo "error: no zero after a one"
  let fail = 1
end
set qzerov = "$&qzero"
destroy all

* report, in SI units
if fail = 0
  echo "charge_one_c = $qonev"
  echo "charge_zero_c = $qzerov"
  echo "one_after_one = $oneafterone"
  echo "td_s = $tdv"
  echo "window_s = $widthv"
  echo "delta_s = $deltav"
  echo "tcq_s = $tcqv"
  echo "idac_a = $isteerv"
else
  echo "error: a measurement failed, no figures printed"
end
rusage time
.endc
.end
