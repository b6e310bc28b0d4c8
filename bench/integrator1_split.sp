Gyrerail first integrator leakage with the DAC held split

* supply and bias
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 0
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias

* input at 0.9 V from 500 Ohm per side
vcommon common 0 0.9
rinp common inp 500
rinn common inn 500

xgm inp inn o1p o1n ibias_gm vdd 0 gm_input
xint1 o1p o1n rst vcm ibias_int1 vdd 0 integrator1
xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2
xdac o1p o1n vsw 0 0 vsw ibias_dac rst vdd 0 dac

* Hold o1 apart by a DC source behind an inductor that is open from 1 Hz up, and inject an AC current.
vhold o1p hold_mid dc 0
lhold hold_mid o1n 1e9
iinject o1n o1p dc 0 ac 1
lhold2 o2p o2n 1e9

.control
let cases = vector(4)
let cases[0] = 0.24
let cases[1] = -0.24
let cases[2] = 0.4
let cases[3] = -0.4
set least_design = 1e9
set least_wide = 1e9
let run = 0
while run < 4
  let offset = cases[run]
  alter vhold dc = $&offset
  ac lin 1 1k 1k
  let admittance = 1/v(o1p,o1n)
  let conductance = real(admittance)
  let capacitance = imag(admittance)/(2*pi*1k)
  let ratio = capacitance/(conductance*15.625n)
  if run < 2
    let least = ($least_design + ratio - abs($least_design - ratio))/2
    set least_design = "$&least"
  else
    let least = ($least_wide + ratio - abs($least_wide - ratio))/2
    set least_wide = "$&least"
  end
  let rout = 1/conductance
  echo "o1p - o1n = $&offset V: differential Rout $&rout Ohm, C $&capacitance F"
  let run = run + 1
end

* report the least ratio at the design swing and at the wider swing of the plan
echo "rout_c1_over_t = $least_design"
echo "rout_c1_over_t_wide = $least_wide"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
