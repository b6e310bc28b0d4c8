Known two-stage loop
xdut loop

.control
op
set loop_break = xdut
.include $ROOT/bench/return_ratio.ctl
if return_unity > 0 & return_phase_at_unity < 360
  let phase_margin_deg = 180 + return_phase_at_unity
  let unity_gain_mhz = return_unity/1e6
  let dc_loop_gain_db = db(return_gain[0])
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
else
  echo "error: the loop has no unity-gain crossing"
end
* run long enough for the process stat to count CPU ticks
tran 1n 20u
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
