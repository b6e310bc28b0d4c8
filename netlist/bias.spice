* Bias and references
.subckt bias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw vdd vss

* amplifier tails, independent of the loop they serve
* Their current comes from vdd through a resistor so that no zero-current state exists.
Xrstart vdd ntail vss sky130_fd_pr__res_high_po w=0.35 l=299 $ 300 kOhm, about 4 uA at 1.8 V
Xmtail_diode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for a steady mirror
Xmtail_ref sref ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, 4 uA, slews the master gate at start-up
Xmtail_sw ssw ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA, slews the rail up within 0.5 us at start-up

* reference amplifier, vref forced onto Rb
Xmref_a pgate vref sref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 0.45 V tail headroom
Xmref_b mref_load feedback sref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xmref_a
Xpref_load mref_load mref_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low offset
Xpref_out pgate mref_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xpref_load

* master current vref/Rb
Xpmaster feedback pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, gate within the amplifier's range at every corner
XRb feedback vss vss sky130_fd_pr__res_high_po w=1.41 l=192.93 $ 45 kOhm, same width as Rs and Rz so full scale tracks
* The compensation goes to vss, so the master gate starts low as the supply ramps and the mirrors charge
* every bias line at once. The amplifier then pulls the gate up to its final value.
XCcomp_ref1 pgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, with the next one the dominant pole
XCcomp_ref2 pgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
Cw_feedback feedback vss 20f $ wire load estimate

* mirror outputs
Xpout_gm ibias_gm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, twice the master so the transconductor's large mirror charges quickly
Xpout_int1 ibias_int1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
Xpout_int2 ibias_int2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
Xpout_dac ibias_dac pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40.6 l=2 ad=11.774 as=11.774 pd=81.78 ps=81.78 $ 40.6 uA, trimmed in design so that full scale is 0.300 V at tt; twice the master so the DAC filter charges quickly
Xpout_cm vcm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into Rcm
Cw_ibias_gm ibias_gm vss 20f $ wire load estimate
Cw_ibias_int1 ibias_int1 vss 30f $ wire load estimate
Cw_ibias_int2 ibias_int2 vss 30f $ wire load estimate
Cw_ibias_dac ibias_dac vss 30f $ wire load estimate

* common-mode reference, 11/9 of vref
XRcm vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=481 $ about 111 kOhm, 1.1 V at 10 uA after the mirror error
Xcm_decap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.9 pF, absorbs CMFB kickback
Cw_vcm vcm vss 50f $ wire load estimate

* switch-driver rail regulator, 14/9 of vref
Xmsw_a swgate vref swdega vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 0.45 V tail headroom
XRsw_dega swdega ssw vss sky130_fd_pr__res_high_po w=1.41 l=93.1 $ 22 kOhm, holds gm near 30 uS at the higher tail current
Xmsw_b msw_load swsense swdegb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xmsw_a
XRsw_degb swdegb ssw vss sky130_fd_pr__res_high_po w=1.41 l=93.1 $ matches XRsw_dega
Xpsw_load msw_load msw_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low offset
Xpsw_out swgate msw_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xpsw_load
Xpsw_pass vsw swgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 55 uA with 0.22 V across it at 1.62 V
XRsw_top vsw swsense vss sky130_fd_pr__res_high_po w=1.41 l=142.4 $ 33.3 kOhm, vsw = 1.4 V
XRsw_bottom swsense vss vss sky130_fd_pr__res_high_po w=1.41 l=257.96 $ 60 kOhm, 15 uA minimum load
* The rail's own capacitor, about 15 pF, sits in the core beside the drivers.
XCcomp_sw1 vsw swgate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF Miller capacitor, with the next two it splits the poles
XCcomp_sw2 vsw swgate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
XCcomp_sw3 vsw swgate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
Cw_vsw vsw vss 50f $ wire load estimate

.ends bias
