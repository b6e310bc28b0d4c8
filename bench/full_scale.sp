Gyrerail full scale from Gm and the mean DAC current
.include $ROOT/netlist/core.spice

.param period=15.625n edge=0.1n clock_delay=1n settle_clocks=64 counted=32
.param first={clock_delay + settle_clocks*period}
.param stop_time={first + counted*period + period/4}
.csparam period={period} counted={counted} first={first} stop_time={stop_time}

* supply and bias
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias

* transconductor from 500 Ohm per side, outputs held at the o1 common mode
vinp inp_drive 0 dc 0.9
vinn inn_drive 0 dc 0.9
rinp inp_drive inp 500
rinn inn_drive inn 500
voutp o1p 0 1.1
voutn o1n 0 1.1
xgm inp inn o1p o1n ibias_gm vdd 0 gm_input

* core with its decision forced through the Rz of each side, DAC outputs held at the o1 common mode
vforce_p force_p 0 1.2
vforce_n force_n 0 1.0
rforce_p force_p o2p 10.9k
rforce_n force_n o2n 10.9k
vclk clk_drive 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 {vdd} {clock_delay+period/2} {vdd} {clock_delay+period/2+edge} 0)
rrst rst_drive rst 50
vdacp dacp 0 1.1
vdacn dacn 0 1.1
xcore o2p o2n clk rst dacp dacn ibias_dac vsw q vdd 0 core
cq q 0 20f

* the same integration as the loop benches, so that the full scale they see is the one trimmed here
.option method=gear trtol=12 klu

.control
* differential Gm from two small input steps
let step = 5m
let vp = 0.9 + step/2
let vn = 0.9 - step/2
alter vinp dc = $&vp
alter vinn dc = $&vn
op
let sink_high = i(voutn) - i(voutp)
set sink_high = "$&sink_high"
alter vinp dc = $&vn
alter vinn dc = $&vp
op
let sink_low = i(voutn) - i(voutp)
let gm = ($sink_high - sink_low)/(2*step)
set gm_value = "$&gm"

* mean differential DAC current with q held at one, then at zero
* The average starts after 1 us, because the charge of a window follows the switch-driver rail, which
* settles slowly once the clock starts.
let t_end = first + counted*period
set t_end = "$&t_end"
tran 0.5n $&stop_time 0 0.5n
let sink_diff = i(vdacp) - i(vdacn)
meas tran dac_high avg sink_diff from=$&first to=$t_end
meas tran q_high min v(q) from=$&first to=$t_end
set dac_high = "$&dac_high"
set q_high = "$&q_high"
alter vforce_p dc = 1.0
alter vforce_n dc = 1.2
tran 0.5n $&stop_time 0 0.5n
let sink_diff = i(vdacp) - i(vdacn)
meas tran dac_low avg sink_diff from=$&first to=$t_end
meas tran q_low max v(q) from=$&first to=$t_end

* the forced decisions must hold over the whole average
let vdd_now = @vdd[dc]
if $q_high < vdd_now/2 | q_low > vdd_now/2
  echo "error: the forced decision did not hold"
end

* report
let gm = $gm_value
let dac_mean = ($dac_high - dac_low)/2
let full_scale = dac_mean/gm
let gm_us = gm*1e6
let dac_mean_ua = dac_mean*1e6
let full_scale_v = full_scale
let full_scale_error_pct = 100*(full_scale/0.3 - 1)
echo "gm_us = $&gm_us"
echo "dac_mean_ua = $&dac_mean_ua"
echo "full_scale_v = $&full_scale_v"
echo "full_scale_error_pct = $&full_scale_error_pct"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
