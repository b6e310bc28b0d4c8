Gyrerail loop DC transfer at -0.5, 0 and +0.5 FS
.include $ROOT/netlist/gyrerail.spice
.include $ROOT/netlist/core.spice

* The clock runs for 1 us in reset, as it does after power-up, so that the switch rail has settled
* under the drivers' dummy load before the release. At ss, 1.62 V and 125 C it needs about that long.
.param period=15.625n edge=0.1n clock_delay=1n reset_clocks=64 counted=256
.param release={clock_delay + reset_clocks*period + period/2}
.param first_count={release + period/2 + edge/2}
.param stop_time={first_count + (counted - 1)*period + period/4}
.csparam period={period} counted={counted} first_count={first_count} stop_time={stop_time}

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k

* input from 1 kOhm differential at 0.9 V common mode
vinp inp_drive 0 dc 0.9
vinn inn_drive 0 dc 0.9
rinp inp_drive inp 500
rinn inn_drive inn 500

* clock and reset from buffer-like sources
vclk clk_drive 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rrst rst_drive rst 50

xdut inp inn clk rst vref q vdd 0 gyrerail
cq q 0 20f

* Gear integration keeps the DAC charge exact at 0.5 ns steps, where the trapezoidal rule rings.
* A looser truncation tolerance and the KLU solver keep the run within its CPU budget. At trtol = 20 the
* loop takes a quarter fewer Newton iterations than at 12, and its DAC charge of a one and a zero stays
* within 0.1% of full scale of a run at a 50 ps step and the default trtol (see the design notes); at 40
* the latch decided against inputs of over 2 mV. The charge tolerance is cut to 1 fC, because the latch's
* nodes hold only a few fC: at the default 10 fC their steps went unchecked and the latch decided wrongly
* on inputs of up to 60 mV. KLU is used in transients only, because it breaks .noise.
.option method=gear trtol=20 chgtol=1e-15 klu

.save v(q) v(xdut.vsw) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vcm) i(vdd)
.save @m.xdut.xint1.xmloadp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint1.xmloadp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xint1.xmloadn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint1.xmloadn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xgm.xmbleedp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xgm.xmbleedp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xgm.xmbleedn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xgm.xmbleedn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
* Each level runs its own transient from an operating point with rst high. A second assertion of rst in
* one transient would cost more clocks than it saves: its rise kicks the bias block's master gate, and the
* DAC current takes 70 to 100 clocks to come back within 0.1% (see the design notes).
let vdd_now = @vdd[dc]
let t_first = first_count
let t_last = first_count + (counted - 1)*period
let inputs = vector(3)
let inputs[0] = -0.15
let inputs[1] = 0
let inputs[2] = 0.15
let means = vector(3)
let powers = vector(3)
let swings = vector(3)
let margins = vector(3)
let rail_spans = vector(3)
let run = 0

while run < 3
  let vin = inputs[run]
  let vp = 0.9 + vin/2
  let vn = 0.9 - vin/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.5n $&stop_time 0 0.5n

  * count the bits at the rising edges after the reset release, and sample the switch rail there
  * The rail is sampled at one phase of each clock, because the ripple that repeats every clock moves
  * every window's charge alike.
  let ones = 0
  let rail_high = 0
  let rail_low = 10
  let k = 0
  while k < counted
    let tk = t_first + k*period
    meas tran qk find v(q) at=$&tk
    if qk > vdd_now/2
      let ones = ones + 1
    end
    meas tran railk find v(xdut.vsw) at=$&tk
    if railk > rail_high
      let rail_high = railk
    end
    if railk < rail_low
      let rail_low = railk
    end
    let k = k + 1
  end
  let rail_spans[run] = rail_high - rail_low
  let means[run] = (2*ones - counted)/counted

  * converting power and the peak first-integrator state, half the differential swing
  meas tran supply_current avg i(vdd) from=$&t_first to=$&t_last
  let powers[run] = -supply_current*vdd_now*1000
  let half_swing = abs(v(xdut.o1p) - v(xdut.o1n))/2
  meas tran peak_swing max half_swing from=$&t_first to=$&t_last
  let swings[run] = peak_swing

  * least Vsd - Vdsat of the first integrator's loads and the bleeders
  let load_p = abs(@m.xdut.xint1.xmloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint1.xmloadp.msky130_fd_pr__pfet_01v8[vdsat])
  let load_n = abs(@m.xdut.xint1.xmloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint1.xmloadn.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_p = abs(@m.xdut.xgm.xmbleedp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmbleedp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let bleed_n = abs(@m.xdut.xgm.xmbleedn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmbleedn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran least_load_p min load_p from=$&t_first to=$&t_last
  meas tran least_load_n min load_n from=$&t_first to=$&t_last
  meas tran least_bleed_p min bleed_p from=$&t_first to=$&t_last
  meas tran least_bleed_n min bleed_n from=$&t_first to=$&t_last
  let margins[run] = min(min(least_load_p, least_load_n), min(least_bleed_p, least_bleed_n))
  let run = run + 1
end

* leave the process's CPU ticks in the log
* The line comes before the report, because ngspice does not flush its output before a shell command, and
* where it runs fully buffered a figure line still in its buffer could otherwise be split.
shell cat /proc/$$/stat /proc/uptime

* report
let ideal = inputs/0.3
let errors = abs(means - ideal)*100
let error_pct_fs = vecmax(errors)
let power_mw = mean(powers)
let o1_peak_mv = vecmax(swings)*1000
let headroom = vecmin(margins)
let vsw_excursion_mv = vecmax(rail_spans)*1000
let mean_low = means[0]
let mean_zero = means[1]
let mean_high = means[2]
let clocks = 3*stop_time/period
echo "mean_minus_half = $&mean_low"
echo "mean_zero = $&mean_zero"
echo "mean_plus_half = $&mean_high"
echo "error_pct_fs = $&error_pct_fs"
echo "power_mw = $&power_mw"
echo "o1_peak_swing_mv = $&o1_peak_mv"
echo "least_load_margin_v = $&headroom"
echo "vsw_excursion_mv = $&vsw_excursion_mv"
echo "clocks_simulated = $&clocks"
rusage time
.endc
.end
