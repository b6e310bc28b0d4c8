Gyrerail model: second integrator's DC transfer
* The model's gm2 is this table: the differential current that integrator2 delivers into o2p and o2n,
* both held at vcm, against the differential o1 about the common mode.

* supply, reference and bias
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 0
xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias

* o1 driven differentially about vcm
vid vid 0 0
eo1p o1p vcm vid 0 0.5
eo1n o1n vcm vid 0 -0.5

* outputs held at vcm; i(vholdp) - i(vholdn) is the current delivered into o2p less that into o2n
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vholdp o2p holdp 0
vholdn o2n holdn 0

xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
let table_points = 61
let span = 0.3
let step = 2*span/(table_points - 1)
dc vid -0.3 0.3 $&step
let idiff = i(vholdp) - i(vholdn)
wrdata integrator2_transfer.txt idiff
let zero = (table_points - 1)/2
let gm2_us = 1e6*(idiff[zero + 1] - idiff[zero - 1])/(2*step)
echo "gm2_us = $&gm2_us"
let points = length(idiff)
echo "table_points = $&points"
rusage time
.endc
.end
