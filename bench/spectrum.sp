Gyrerail loop spectrum at -6 dBFS
.include $ROOT/netlist/gyrerail.spice
.include $ROOT/netlist/core.spice

* A whole number of cycles in the 2048-clock record keeps the tone coherent. Bin 5 is 156.25 kHz, so that
* HD2 and HD3 (468.75 kHz) fall in the 500 kHz band. tone_phase is the tone's phase at time zero, in
* degrees, so that records of one tone start apart. 128 clocks (2 us, the start-up row) pass before counting.
.param period=15.625n edge=0.1n clock_delay=1n reset_clocks=64 settle_clocks=128 counted=2048
.param tone_bin=5 amplitude=0.15 tone_phase=0 max_step=25p
.param tone={tone_bin/(counted*period)}
.param release={clock_delay + reset_clocks*period + period/2}
.param first_count={release + settle_clocks*period + period/2 + edge/2}
.param stop_time={first_count + (counted - 1)*period + period/4}
.csparam period={period} counted={counted} first_count={first_count} stop_time={stop_time}
.csparam reset_clocks={reset_clocks} settle_clocks={settle_clocks} tone_phase={tone_phase} max_step={max_step}

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k

* -6 dBFS differential tone from 1 kOhm at 0.9 V common mode
vinp inp_drive 0 sin(0.9 {amplitude/2} {tone} 0 0 {tone_phase})
vinn inn_drive 0 sin(0.9 {-amplitude/2} {tone} 0 0 {tone_phase})
rinp inp_drive inp 500
rinn inn_drive inn 500

* clock and reset from buffer-like sources
vclk clk_drive 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rrst rst_drive rst 50

xdut inp inn clk rst vref q vdd 0 gyrerail
cq q 0 20f

* Trapezoidal integration at the default truncation tolerance and a 25 ps maximum step. Halving the step at
* ss, 1.62 V, -40 C moves o1's change each clock by 0.0073% of a full-scale DAC step rms, under the 0.02% of
* full scale rms that 64 dB at -6 dBFS leaves for all in-band error (design notes); the ss_cold_half_step
* corner of spectrum/gyrerail.toml runs the bench at half the step. The latch's inner nodes hold a few fC,
* so chgtol is below them.
.option chgtol=1e-15 klu

.save v(q)

.control
tran 0.5n $&stop_time 0 $&max_step

* write q and the sampling instants for the spectrum script
wrdata q.txt v(q)
let vdd_now = @vdd[dc]
echo "first_count_s = $&first_count"
echo "period_s = $&period"
echo "counted_clocks = $&counted"
echo "reset_clocks = $&reset_clocks"
echo "settle_clocks = $&settle_clocks"
echo "tone_phase_deg = $&tone_phase"
echo "max_step_s = $&max_step"
echo "vdd_v = $&vdd_now"
let clocks = stop_time/period
echo "clocks_simulated = $&clocks"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
