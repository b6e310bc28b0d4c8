Gyrerail second integrator, o2 node capacitance and zero
.include $ROOT/netlist/core.spice

* Supply, bias and inputs at the o1 common mode
Vdd vdd 0 {vdd}
Ibias2 0 ibias2 10u
Vrst2 rst2 0 0
Vinp o1p 0 1.1
Vinn o1n 0 1.1
Vcm vcm 0 1.1

Xint2 o1p o1n o2p o2n rst2 vcm ibias2 vdd 0 integrator2

* Wire estimate between the blocks, as in the top level
Cwp o2p 0 40f
Cwn o2n 0 40f

* Core as the load, latch held in reset
Vclk clk 0 0
Vrst rst 0 {vdd}
Ibiasd 0 ibiasd 20u
Vsw vsw 0 1.4
Vdacp dacp 0 1.1
Vdacn dacn 0 1.1
Xcore o2p o2n clk rst dacp dacn ibiasd vsw q vdd 0 core
Cq q 0 20f

* Differential test current
Itest o2n o2p dc 0 ac 1

.control
op

* Read the admittance of one side at three frequencies
* The o2 node alone is read well above the Rz C2 corner, the output conductance well below it,
* and Rz and C2 from the middle once the other two are taken away.
ac lin 1 10 10
let conductance = 2*real(1/v(o2p,o2n))
set conductance = "$&conductance"
ac lin 1 2g 2g
let node_cap = 2*imag(1/v(o2p,o2n))/(2*pi*2g)
set node_cap = "$&node_cap"
ac lin 1 10meg 10meg
let branch = 1/(2*(1/v(o2p,o2n)) - $conductance - j(2*pi*10meg*$node_cap))
let rz = real(branch)
let c2 = -1/(2*pi*10meg*imag(branch))

* Report
let rz_co2_over_t = rz*$node_cap/15.625n
let rz_c2_over_t = rz*c2/15.625n
let rout_c2_over_t = c2/($conductance*15.625n)
let co2_ff = $node_cap*1e15
let rz_kohm = rz/1e3
let c2_pf = c2*1e12
echo "rz_co2_over_t = $&rz_co2_over_t"
echo "rz_c2_over_t = $&rz_c2_over_t"
echo "rout_c2_over_t = $&rout_c2_over_t"
echo "co2_ff = $&co2_ff"
echo "rz_kohm = $&rz_kohm"
echo "c2_pf = $&c2_pf"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
