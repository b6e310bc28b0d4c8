Gyrerail second integrator common-mode loop, phase margin
.include $ROOT/netlist/core.spice

* Supply, bias and inputs at the o1 common mode
Vdd vdd 0 {vdd}
Ibias2 0 ibias2 10u
Vrst2 rst2 0 0
Vinp o1p 0 1.1
Vinn o1n 0 1.1

* Reference input, also the loop injection point
* The sense pairs compare the output common mode with vcm, so vcm enters the loop where the output does.
* The closed-loop response H from vcm to the output common mode then gives the loop gain as T = H/(1 - H).
Vcm vcm 0 1.1 ac 1

Xint2 o1p o1n o2p o2n rst2 vcm ibias2 vdd 0 integrator2
Cwp o2p 0 40f
Cwn o2n 0 40f

* Core as the load, latch held in reset
Vclk clk 0 0
Vrst rst 0 {vdd}
Ibiasd 0 ibiasd 20u
Vsw vsw 0 1.3
Vdacp dacp 0 1.1
Vdacn dacn 0 1.1
Xcore o2p o2n clk rst dacp dacn ibiasd vsw q vdd 0 core
Cq q 0 20f

.control
op
let cm = (v(o2p) + v(o2n))/2
set cmv = "$&cm"
echo "output common mode $cmv V"

* Derive the loop gain from the closed-loop response
ac dec 50 1k 10G
let h = (v(o2p) + v(o2n))/2
let loop = h/(1 - h)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let ugf = -1
let phase = 1000
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph at=$&ugf
if ugf > 0 & phase < 360
  let pm = 180 + phase
  let fu = ugf/1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&fu"
  echo "output_cm_v = $cmv"
else
  echo "error: no unity-gain crossing found"
end
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
