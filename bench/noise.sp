Gyrerail front-end input noise, DAC held steered and split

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
xdac o1p o1n gate_ap gate_an gate_bp gate_bn ibias_dac rst vdd 0 dac

* switch gates held by the bench, split to start with
vgate_ap gate_ap 0 1.35
vgate_an gate_an 0 0
vgate_bp gate_bp 0 0
vgate_bn gate_bn 0 1.35

* Each integrator has no differential DC path of its own. The inductors close one at DC and
* are open from 1 Hz up, where the input-referred noise does not depend on the load.
lhold1 o1p o1n 1e9
lhold2 o2p o2n 1e9

.control
* integrate from 1 Hz to 500 kHz
let band_low_hz = 1
let band_high_hz = 500k

* split: one half source into each output
* The last argument adds the integrated plot with every device's share, which the noise table reads.
echo "running .noise with the DAC held split"
noise v(o1p,o1n) vdiff dec 20 $&band_low_hz $&band_high_hz 1
print all > noise_split.txt
let split_total = inoise_total
set split_total = "$&split_total"

* keep the split spectrum density for the datasheet
setplot noise1
wrdata noise_split_density.txt inoise_spectrum

* steered: both half sources into dacn
echo "running .noise with the DAC held steered"
alter vgate_ap dc = 0
alter vgate_an dc = 1.35
noise v(o1p,o1n) vdiff dec 20 $&band_low_hz $&band_high_hz 1
print all > noise_steered.txt
let steered_total = inoise_total

* the DAC steers for half of each period, so the two spectra are averaged
let split_total = $split_total
let split_uv = split_total*1e6
let steered_uv = steered_total*1e6
let input_uv_rms = sqrt((split_total^2 + steered_total^2)/2)*1e6
echo "band_low_hz = $&band_low_hz"
echo "band_high_hz = $&band_high_hz"
echo "split_uv_rms = $&split_uv"
echo "steered_uv_rms = $&steered_uv"
echo "input_uv_rms = $&input_uv_rms"

* keep the steered spectrum density for the datasheet
setplot noise3
wrdata noise_steered_density.txt inoise_spectrum
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
