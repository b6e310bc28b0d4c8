Gyrerail start-up from a discharged supply
.include $ROOT/netlist/core.spice

.param period=15.625n edge=0.1n clock_delay=1n ramp=100n samples=255
.param release={clock_delay + 95*period + period/2}
.param stop_time={clock_delay + (samples + 1)*period}
.csparam period={period} clock_delay={clock_delay} samples={samples} stop_time={stop_time}

* supply and reference ramp up together from zero
* The dc values serve the reference operating point only, because the transient starts from zero.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref_source vref_drive 0 dc 0.9 pwl(0 0 {ramp} 0.9)
rref_source vref_drive vref 5k

* input at 0.9 V from 500 Ohm per side
vcommon common 0 0.9
rinp common inp 500
rinn common inn 500

* clock running from the start, reset held through the ramp and released at a falling edge near 1.5 us
* In the reference operating point the clock is high, so the window is closed and both half sources conduct
* whatever state the latches settle in.
vclk clk_drive 0 dc {vdd} pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_drive clk 50
vrst rst_drive 0 dc 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
rrst rst_drive rst 50

* the modulator's blocks, wired as in its top level
* The core sits at the top of the deck, so probes of its inner nets also reach its extraction.
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias
xgm inp inn o1p o1n ibias_gm vdd 0 gm_input
xint1 o1p o1n rst vcm ibias_int1 vdd 0 integrator1
xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2
xcore o2p o2n clk rst o1p o1n ibias_dac vsw q vdd 0 core
cw_o1p o1p 0 60f
cw_o1n o1n 0 60f
cw_o2p o2p 0 40f
cw_o2n o2n 0 40f
cw_vcm vcm 0 60f
cw_vsw vsw 0 40f
cq q 0 20f

.option method=gear trtol=12 klu

.save v(o1p) v(o1n) v(o2p) v(o2n) v(xcore.xdac.sdeg_a) v(xcore.xdac.sdeg_b)

.control
* take the DAC current's reference from an operating point with rst low
* A failed operating point silently becomes a transient one, so the two half sources must also agree.
echo "solving the operating point with rst low"
op
let deg_a = v(xcore.xdac.sdeg_a)
let deg_b = v(xcore.xdac.sdeg_b)
let dac_reference = deg_a + deg_b
let halves_apart = abs(deg_a - deg_b)/dac_reference
set dac_reference = "$&dac_reference"
set halves_apart = "$&halves_apart"
echo "  DAC degeneration $&dac_reference V, halves $&deg_a V and $&deg_b V"

* start with every node discharged
echo "ramping the supply with rst high"
tran 0.5n $&stop_time 0 0.5n uic
let dac_reference = $dac_reference
let halves_apart = $halves_apart

* sample the bias points once a clock, just before the rising edge, when the latch is in reset
let count = floor(samples + 0.5)
let o1 = vector(count)
let o2 = vector(count)
let dac = vector(count)
let times = vector(count)
let cm1 = (v(o1p) + v(o1n))/2
let cm2 = (v(o2p) + v(o2n))/2
let deg = v(xcore.xdac.sdeg_a) + v(xcore.xdac.sdeg_b)
let k = 0
while k < count
  let tk = clock_delay + (k + 1)*period - 0.5n
  meas tran sample1 find cm1 at=$&tk
  meas tran sample2 find cm2 at=$&tk
  meas tran sample3 find deg at=$&tk
  let o1[k] = sample1
  let o2[k] = sample2
  let dac[k] = sample3
  let times[k] = tk
  let k = k + 1
end

* final values from the last eight samples
let o1_final = 0
let o2_final = 0
let dac_final = 0
let k = count - 8
while k < count
  let o1_final = o1_final + o1[k]/8
  let o2_final = o2_final + o2[k]/8
  let dac_final = dac_final + dac[k]/8
  let k = k + 1
end

* last sample outside the settling band: 10 mV for the common modes, 1% of the reference for the DAC current
let late1 = abs(o1 - o1_final) gt 10m
let late2 = abs(o2 - o2_final) gt 10m
let late3 = abs(dac - dac_reference) gt 0.01*dac_reference
let settle1 = vecmax(late1*(times + period))
let settle2 = vecmax(late2*(times + period))
let settle3 = vecmax(late3*(times + period))
let settle = settle1
if settle2 > settle
  let settle = settle2
end
if settle3 > settle
  let settle = settle3
end

* The bias points must also reach their design values: 1.1 V common modes and 0.2 V across each
* half source's degeneration, which tracks the resistors. A block that never starts fails here, and so
* does a reference whose half sources disagree.
let reached = 1
if abs(o1_final - 1.1) > 60m | abs(o2_final - 1.1) > 60m | abs(dac_final - 0.4) > 60m
  let reached = 0
  let settle = stop_time
  let settle3 = stop_time
  echo "the bias points did not reach their design values within the run"
end
if abs(dac_reference - 0.4) > 60m | halves_apart > 0.01
  let reached = 0
  let settle = stop_time
  let settle3 = stop_time
  echo "the reference operating point is not a valid one"
end

* report
let settle_us = settle*1e6
let o1_settle_us = settle1*1e6
let o2_settle_us = settle2*1e6
let dac_settle_us = settle3*1e6
echo "settle_us = $&settle_us"
echo "o1_settle_us = $&o1_settle_us"
echo "o2_settle_us = $&o2_settle_us"
echo "dac_settle_us = $&dac_settle_us"
echo "o1_cm_v = $&o1_final"
echo "o2_cm_v = $&o2_final"
echo "dac_degeneration_v = $&dac_final"
echo "dac_reference_v = $&dac_reference"
echo "bias_points_reached = $&reached"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
