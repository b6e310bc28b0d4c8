Gyrerail model: second integrator's output conductance, o2 node capacitance, Rz and C2
* The o2 node as the loop sees it: integrator2 with its CMFB, fed from o1 at the common mode, loaded by
* the core's latch with its clock low, and the wiring of the top level.

* supply, reference and bias
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 0
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias

* o1 held at the common mode
eo1p o1p 0 vcm 0 1
eo1n o1n 0 vcm 0 1

xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2
vclk clk 0 0
vdacp dacp 0 1.1
vdacn dacn 0 1.1
xcore o2p o2n clk rst dacp dacn ibias_dac vsw q vdd 0 core
cq q 0 20f

* wire loads between the blocks, as in the top level
cw_o2p o2p 0 40f
cw_o2n o2n 0 40f

* a test current into o2p and out of o2n, with the DC path of the differential mode closed below 1 Hz
lhold2 o2p o2n 1e9
itest o2n o2p dc 0 ac 1

.control
op

* Per side the admittance is 2/v(o2p,o2n). The output conductance is read well below the Rz C2 corner,
* the node's own capacitance well above it, and Rz and C2 in between once the other two are taken away.
ac lin 1 10 10
let conductance = real(2/v(o2p,o2n))
set conductance = "$&conductance"
ac lin 1 2g 2g
let node_cap = imag(2/v(o2p,o2n))/(2*pi*2g)
set node_cap = "$&node_cap"
ac lin 1 10meg 10meg
let branch = 1/(2/v(o2p,o2n) - $conductance - j(2*pi*10meg*$node_cap))
let rz = real(branch)
let c2 = -1/(2*pi*10meg*imag(branch))

* report
let g2_us = $conductance*1e6
let co2_ff = $node_cap*1e15
let rz_kohm = rz/1e3
let c2_pf = c2*1e12
let rz_c2_over_t = rz*c2/15.625n
let rz_co2_over_t = rz*$node_cap/15.625n
echo "g2_us = $&g2_us"
echo "co2_ff = $&co2_ff"
echo "rz_kohm = $&rz_kohm"
echo "c2_pf = $&c2_pf"
echo "rz_c2_over_t = $&rz_c2_over_t"
echo "rz_co2_over_t = $&rz_co2_over_t"
rusage time
.endc
.end
