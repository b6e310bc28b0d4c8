* Return ratio at a loop break
* Include inside .control after an operating point, with loop_break set to the path of the subcircuit that
* tools/loop_break.py broke (xdut.xbias). The first AC run drives the series source, the second the shunt
* source, and the two combine as in Tian's method, so the loading on both sides of the break is kept.
alter @v.{$loop_break}.vloop_break[acmag] = 1
alter @i.{$loop_break}.iloop_break[acmag] = 0
ac dec 50 1k 1g
let forward_voltage = v({$loop_break}.loop_break)
set voltage_plot = $curplot

alter @v.{$loop_break}.vloop_break[acmag] = 0
alter @i.{$loop_break}.iloop_break[acmag] = 1
ac dec 50 1k 1g
alter @i.{$loop_break}.iloop_break[acmag] = 0
let probe_current = i(v.{$loop_break}.vloop_break)
let return_ratio = (probe_current - {$voltage_plot}.forward_voltage)/(1 + {$voltage_plot}.forward_voltage - probe_current)

* find the unity-gain crossing and the phase there
let return_gain = mag(return_ratio)
let return_phase = 180/pi*cph(return_ratio)
let return_unity = -1
let return_phase_at_unity = 1000
meas ac return_unity when return_gain=1 fall=1
meas ac return_phase_at_unity find return_phase at=return_unity
