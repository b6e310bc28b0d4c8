Gyrerail bias loops, phase margin
.include $ROOT/netlist/gyrerail.spice
.include $ROOT/netlist/core.spice

.param period=15.625n edge=0.1n clock_start=0.3u reset_clocks=24 converting_clocks=40 averaged_clocks=16
.param release={clock_start + reset_clocks*period + period/2}
.param stop_time={release + converting_clocks*period}
.csparam period={period} clock_start={clock_start} release={release} stop_time={stop_time}
.csparam averaged_clocks={averaged_clocks}

* supply, reference with an AC drive
vdd vdd 0 {vdd}
vref_source vref_drive 0 dc 0.9 ac 1
rref_source vref_drive vref 5k

* whole modulator held in reset with the clock low, so every block loads the bias
* The dc values set the AC analyses' operating points. The transient starts from the same state, then runs
* the clock for 24 clocks in reset and converts for 40, to measure the switch drivers' load on vsw.
vinp inp 0 0.9
vinn inn 0 0.9
vclk clk 0 dc 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period/2-edge} {period})
vrst rst 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release+edge} 0)
xdut inp inn clk rst vref q vdd 0 gyrerail
cq q 0 20f

* bench sink on vsw for the drivers' converting load
* It stands for the mean current of the two switch gates that the drivers charge from vsw every clock, which
* is absent in reset with the clock low. The deck sets it to the load measured in its own transient below,
* at the corner it runs at, and leaves it at zero for every other analysis.
isw_drivers xdut.vsw 0 dc 0

.control
op
ac dec 50 1k 1g

* switch-driver rail regulator at its reset load
* The rail amplifier's inverting input is the sense divider's tap, so the loop gain is H/(1-H) of the
* closed-loop response H from the vref pin. Its unity gain lies far below its mirror pole.
let rail = v(xdut.xbias.swsense)/v(vref)
let loop_rail = rail/(1 - rail)
let gain_rail = mag(loop_rail)
let phase_rail = 180/pi*cph(loop_rail)
meas ac unity_rail when gain_rail=1 fall=1
meas ac rail_phase_at_unity find phase_rail at=unity_rail
let reset_margin = 180 + rail_phase_at_unity
let reset_unity = unity_rail/1e6
set reset_margin = "$&reset_margin"
set reset_unity = "$&reset_unity"

* master loop, broken at the amplifier's feedback input
* The feedback pair drives the diode side of the PMOS mirror and the vref pair drives the master gate
* directly, so only a break inside the loop carries the mirror's pole.
alter @vref_source[acmag] = 0
set loop_break = xdut.xbias
.include $ROOT/bench/return_ratio.ctl
if return_unity > 0 & return_phase_at_unity < 360
  let phase_margin_deg = 180 + return_phase_at_unity
  let unity_gain_mhz = return_unity/1e6
  let dc_loop_gain_db = db(return_gain[0])
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
else
  echo "error: the master loop has no unity-gain crossing with rst high"
end
alter @vref_source[acmag] = 1

* measure the drivers' load on vsw while the loop converts
* The mean pass-device current over whole clocks while converting, less its mean in reset with the clock
* low, is the load that the sink stands for. Two gates charge every clock whatever the bit, so one input serves.
echo "measuring the switch drivers' load on vsw in a converting transient"
option method=gear trtol=12 chgtol=1e-15
save v(xdut.vsw) @m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xpsw_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xpsw_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmsw_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmsw_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.5n $&stop_time 0 0.5n
let pass_current = @m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[id]
let still_from = clock_start/4
let still_to = clock_start - 2*period
let average_from = stop_time - averaged_clocks*period
meas tran still_current avg pass_current from=$&still_from to=$&still_to
meas tran converting_current avg pass_current from=$&average_from to=$&stop_time
meas tran vsw_converting avg v(xdut.vsw) from=$&average_from to=$&stop_time
let converting_load = converting_current - still_current

* least Vsd - Vdsat of the pass device and of the rail amplifier's two output devices
let pass_margin = abs(@m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpsw_pass.msky130_fd_pr__pfet_01v8[vdsat])
let load_margin = abs(@m.xdut.xbias.xpsw_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xpsw_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let input_margin = abs(@m.xdut.xbias.xmsw_a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmsw_a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let amplifier_margin = min(load_margin, input_margin)
meas tran pass_least min pass_margin from=$&release to=$&stop_time
meas tran amplifier_least min amplifier_margin from=$&release to=$&stop_time
meas tran pass_least_reset min pass_margin from=$&still_from to=$&still_to
meas tran amplifier_least_reset min amplifier_margin from=$&still_from to=$&still_to
let converting_load_ua = converting_load*1e6
set converting_load = "$&converting_load"
echo "converting_load_ua = $&converting_load_ua"
echo "vsw_converting_v = $&vsw_converting"
echo "vsw_pass_margin_v = $&pass_least"
echo "vsw_amplifier_margin_v = $&amplifier_least"
echo "vsw_pass_margin_reset_v = $&pass_least_reset"
echo "vsw_amplifier_margin_reset_v = $&amplifier_least_reset"
delete all

* switch-driver rail regulator at its converting load
* Both loads' margins are printed under one name, so the row holds each. A load that did not measure
* leaves both unprinted, so the row fails.
let load_found = $converting_load
if load_found > 5u
  alter isw_drivers dc = $converting_load
  op
  ac dec 50 1k 1g
  let rail = v(xdut.xbias.swsense)/v(vref)
  let loop_rail = rail/(1 - rail)
  let gain_rail = mag(loop_rail)
  let phase_rail = 180/pi*cph(loop_rail)
  meas ac unity_rail when gain_rail=1 fall=1
  meas ac rail_phase_at_unity find phase_rail at=unity_rail
  let vsw_phase_margin_deg = 180 + rail_phase_at_unity
  let vsw_unity_gain_mhz = unity_rail/1e6
  echo "vsw_phase_margin_deg = $reset_margin"
  echo "vsw_unity_gain_mhz = $reset_unity"
  echo "vsw_phase_margin_deg = $&vsw_phase_margin_deg"
  echo "vsw_unity_gain_mhz = $&vsw_unity_gain_mhz"
  alter isw_drivers dc = 0
else
  echo "the switch drivers' load did not measure: $converting_load A"
end

* take the master loop again with rst low
* The DAC precharge copies leave the master gate then, and the loop is faster. Both margins are printed
* under one name, so the row holds each.
echo "repeating the master loop with rst low"
alter vrst dc = 0
alter @vref_source[acmag] = 0
op
.include $ROOT/bench/return_ratio.ctl
if return_unity > 0 & return_phase_at_unity < 360
  let phase_margin_deg = 180 + return_phase_at_unity
  let unity_gain_mhz = return_unity/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
else
  echo "error: the master loop has no unity-gain crossing with rst low"
end
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
