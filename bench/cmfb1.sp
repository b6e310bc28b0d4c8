Gyrerail first integrator common-mode loop, phase margin

* power and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_source vref_drive 0 0.9
Rref_source vref_drive vref 5k
Vrst rst 0 0
Xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd vss bias

* drive the input at 0.9 V from 500 Ohm per side
Vin in 0 0.9
Rinp in inp 500
Rinn in inn 500

Xgm inp inn o1p o1n ibias_gm vdd vss gm_input
Xint o1p o1n rst vcm ibias_int1 vdd vss integrator1

* load o1 with the second integrator and with the DAC held in its split phase
Xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd vss integrator2
Lhold2 o2p o2n 1e9
Xdac o1p o1n vsw vss vss vsw ibias_dac rst vdd vss dac

* inject a test current into vcm
Itest 0 vcm dc 0 ac 1u

.control
echo "solving the operating point"
op
let o1cm = (v(o1p) + v(o1n)) / 2
let vcm_dc = v(vcm)
echo "o1 common mode $&o1cm V, vcm $&vcm_dc V"

* The sense pairs weigh o1 and vcm alike, so the response to vcm is T = L/(1 + L) and L = T/(1 - T).
echo "running the AC response to the test current"
ac dec 40 1k 1g
let closed = (v(o1p) + v(o1n)) / 2 / v(vcm)
let loop = closed / (1 - closed)
let loopdb = db(loop)
let loopphase = cph(loop) * 180 / pi
meas ac unity_hz when loopdb = 0 fall = 1
meas ac phase_at_unity find loopphase at = unity_hz

* report
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc

.end
