* Gyrerail modulator
.subckt gyrerail inp inn clk rst vref q vdd vss

Xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd vss bias

* first integrator: input and DAC currents sum on o1
Xgm inp inn o1p o1n ibias_gm vdd vss gm_input
Xint1 o1p o1n rst vcm ibias_int1 vdd vss integrator1

* second integrator, inverting
Xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd vss integrator2

* quantizer, retiming and gated DAC
Xcore o2p o2n clk rst o1p o1n ibias_dac vsw q vdd vss core

* wire load estimates between blocks
Cw_o1p o1p vss 60f $ wire load estimate
Cw_o1n o1n vss 60f $ wire load estimate
Cw_o2p o2p vss 40f $ wire load estimate
Cw_o2n o2n vss 40f $ wire load estimate
Cw_vcm vcm vss 60f $ wire load estimate
Cw_vsw vsw vss 40f $ wire load estimate

.ends gyrerail
