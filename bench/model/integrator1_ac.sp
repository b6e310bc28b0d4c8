Gyrerail model: first integrator's capacitance and leakage
* The o1 node as the loop sees it between DAC pulses: the transconductor's output, integrator1 with its
* CMFB, integrator2's input and the core with its DAC held split by a high clock.

* supply, reference and bias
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
vclk clk 0 {vdd}
xcore o2p o2n clk rst o1p o1n ibias_dac vsw q vdd 0 core
cq q 0 20f

* wire loads between the blocks, as in the top level
cw_o1p o1p 0 60f
cw_o1n o1n 0 60f
cw_o2p o2p 0 40f
cw_o2n o2n 0 40f

* Neither integrator has a differential DC path of its own. The inductors close one at DC and are open
* from 1 Hz up. A test current goes into o1p and out of o1n.
lhold1 o1p o1n 1e9
lhold2 o2p o2n 1e9
itest o1n o1p dc 0 ac 1

.control
op
* per side, the admittance is 2/v(o1p,o1n): its real part at 1 kHz is the leakage, its imaginary part
* at 100 kHz the capacitance
ac lin 1 1k 1k
let g1 = real(2/v(o1p,o1n))
set g1 = "$&g1"
ac lin 1 100k 100k
let c1 = imag(2/v(o1p,o1n))/(2*pi*100k)
let g1 = $g1
let g1_us = g1*1e6
let c1_pf = c1*1e12
let rout_c1_over_t = c1/(g1*15.625n)
echo "g1_us = $&g1_us"
echo "c1_pf = $&c1_pf"
echo "rout_c1_over_t = $&rout_c1_over_t"
rusage time
.endc
.end
