Gyrerail model: transconductor DC transfer
* The model's transconductor is this table: the differential current that gm_input delivers into the
* first integrator's nodes, held at the common mode that CMFB1 aims at, over the full-scale input range.

* supply, reference and bias
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 0
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias

* input from 1 kOhm differential at 0.9 V common mode
vcommon common 0 0.9
vid vid 0 0
einp inp_drive common vid 0 0.5
einn inn_drive common vid 0 -0.5
rinp inp_drive inp 500
rinn inn_drive inn 500

* outputs held at vcm; i(vholdp) - i(vholdn) is the current delivered into o1p less that into o1n
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vholdp o1p holdp 0
vholdn o1n holdn 0

xgm inp inn o1p o1n ibias_gm vdd 0 gm_input

* The table's small steps need currents converged far below the default tolerance.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
let table_points = 121
let span = 0.3
let step = 2*span/(table_points - 1)
dc vid -0.3 0.3 $&step
let idiff = i(vholdp) - i(vholdn)
if length(idiff) <> table_points
  echo "error: the sweep gave $&length(idiff) points, not $&table_points"
end
wrdata gm_transfer.txt idiff
let zero = (table_points - 1)/2
let gm_us = 1e6*(idiff[zero + 1] - idiff[zero - 1])/(2*step)
echo "gm_us = $&gm_us"
echo "table_points = $&table_points"
rusage time
.endc
.end
