Gyrerail model: reset state against the input
* While rst is high the reset switches short each integrator's outputs, but the input current still flows
* through them, so the loop leaves reset from states that follow the input. The blocks are wired as in the
* top level, with the clock low so that the latch rests precharged.

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 {vdd}
vclk clk 0 0

* input from 1 kOhm differential at 0.9 V common mode
vcommon common 0 0.9
vid vid 0 0
einp inp_drive common vid 0 0.5
einn inn_drive common vid 0 -0.5
rinp inp_drive inp 500
rinn inn_drive inn 500

* the blocks of the top level
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias
xgm inp inn o1p o1n ibias_gm vdd 0 gm_input
xint1 o1p o1n rst vcm ibias_int1 vdd 0 integrator1
xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2
xcore o2p o2n clk rst o1p o1n ibias_dac vsw q vdd 0 core
cq q 0 20f

.control
let table_points = 13
let span = 0.3
let step = 2*span/(table_points - 1)
dc vid -0.3 0.3 $&step
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
let vc = v(xint2.zp) - v(xint2.zn)
wrdata reset_state.txt v1 v2 vc
let zero = (table_points - 1)/2
let top = table_points - 1
let v1_per_v = (v1[top] - v1[0])/(2*span)
let v2_per_v = (v2[top] - v2[0])/(2*span)
let points = length(v1)
echo "reset_v1_per_v = $&v1_per_v"
echo "reset_v2_per_v = $&v2_per_v"
echo "table_points = $&points"
rusage time
.endc
.end
