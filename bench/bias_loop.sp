Gyrerail bias loops, phase margin
.include $ROOT/netlist/gyrerail.spice
.include $ROOT/netlist/core.spice

* supply, reference with an AC drive
vdd vdd 0 {vdd}
vref_source vref_drive 0 dc 0.9 ac 1
rref_source vref_drive vref 5k

* whole modulator held in reset with the clock low, so every block loads the bias
vinp inp 0 0.9
vinn inn 0 0.9
vclk clk 0 0
vrst rst 0 {vdd}
xdut inp inn clk rst vref q vdd 0 gyrerail
cq q 0 20f

.control
op
ac dec 50 1k 1g

* The amplifier's inverting input is the loop output itself, so the loop gain is H/(1-H) of the
* closed-loop response H from the vref pin. This neglects the amplifier's common-mode gain.
let master = v(xdut.xbias.feedback)/v(vref)
let loop_master = master/(1 - master)
let gain_master = mag(loop_master)
let phase_master = 180/pi*cph(loop_master)
meas ac unity_master when gain_master=1 fall=1
meas ac phase_at_unity find phase_master at=unity_master
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_master/1e6
let dc_gain_db = db(gain_master[0])

* switch-driver rail regulator, the same way through its sense divider
let rail = v(xdut.xbias.swsense)/v(vref)
let loop_rail = rail/(1 - rail)
let gain_rail = mag(loop_rail)
let phase_rail = 180/pi*cph(loop_rail)
meas ac unity_rail when gain_rail=1 fall=1
meas ac rail_phase_at_unity find phase_rail at=unity_rail
let vsw_phase_margin_deg = 180 + rail_phase_at_unity
let vsw_unity_gain_mhz = unity_rail/1e6

echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
echo "vsw_phase_margin_deg = $&vsw_phase_margin_deg"
echo "vsw_unity_gain_mhz = $&vsw_unity_gain_mhz"

* take the master loop again with rst low
* The DAC precharge copies leave the master gate then, and the loop is faster. Both margins are printed
* under one name, so the row holds each.
echo "repeating the master loop with rst low"
alter vrst dc = 0
op
ac dec 50 1k 1g
let master = v(xdut.xbias.feedback)/v(vref)
let loop_master = master/(1 - master)
let gain_master = mag(loop_master)
let phase_master = 180/pi*cph(loop_master)
meas ac unity_master when gain_master=1 fall=1
meas ac phase_at_unity find phase_master at=unity_master
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_master/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
