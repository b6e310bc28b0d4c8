Gyrerail model: input noise spectra, DAC held split and steered
* The front end as in the noise bench, with the core in place of the DAC alone: a high clock holds the
* DAC split, and a low clock with q held at zero holds both half sources steered into o1p.

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_drive 0 0.9
rref_source vref_drive vref 5k
vrst rst 0 0

* input from 1 kOhm differential at 0.9 V common mode, referred to vdiff
vcommon common 0 0.9
vdiff drive_p common dc 0 ac 1
rinp drive_p inp 500
rinn common inn 500

xbias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd 0 bias
xgm inp inn o1p o1n ibias_gm vdd 0 gm_input
xint1 o1p o1n rst vcm ibias_int1 vdd 0 integrator1
xint2 o1p o1n o2p o2n rst vcm ibias_int2 vdd 0 integrator2
vclk clk 0 {vdd}
xcore o2p o2n clk rst o1p o1n ibias_dac vsw q vdd 0 core
vqhold qhold 0 0
rqhold q qhold 1
cq q 0 20f

* wire loads between the blocks, as in the top level
cw_o1p o1p 0 60f
cw_o1n o1n 0 60f
cw_o2p o2p 0 40f
cw_o2n o2n 0 40f

* Each integrator has no differential DC path of its own. The inductors close one at DC and
* are open from 1 Hz up, where the input-referred noise does not depend on the load.
lhold1 o1p o1n 1e9
lhold2 o2p o2n 1e9

.control
set filetype=ascii

* split, 1 Hz to half the clock rate
echo "running .noise with the DAC held split"
noise v(o1p,o1n) vdiff dec 20 1 32meg
setplot noise1
wrdata noise_split.txt inoise_spectrum

* steered, with every device's share at each frequency
echo "running .noise with the DAC held steered"
alter vclk dc = 0
noise v(o1p,o1n) vdiff dec 20 1 32meg 1
setplot noise3
write noise_steered.raw

* steered again in the band, for the summary of every device's share from 1 Hz to 500 kHz
echo "running .noise with the DAC held steered, band only"
noise v(o1p,o1n) vdiff dec 20 1 500k 1
setplot noise6
print all > noise_steered_band.txt
let steered_band_uv = inoise_total*1e6
echo "steered_band_uv_rms = $&steered_band_uv"
rusage time
.endc
.end
