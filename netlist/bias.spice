* Bias and references
.subckt bias vref ibias_gm ibias_int1 ibias_int2 ibias_dac vcm vsw rst vdd vss

* amplifier tails, independent of the loop they serve
* Their current comes from vdd through a resistor so that no zero-current state exists.
Xrstart vdd ntail vss sky130_fd_pr__res_high_po w=0.35 l=299 $ 300 kOhm, about 4 uA at 1.8 V
Xmtail_diode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for a steady mirror
Xmtail_ref sref ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, 4 uA, slews the master gate at start-up
Xmtail_sw ssw ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA, slews the rail up within 0.5 us at start-up

* reference amplifier, vref forced onto Rb
* The pair's gm peaks at ff, 1.98 V and -40 C, where the master loop had its least margin with rst low.
* A degeneration unit in each source lowers the loop's unity-gain frequency there and keeps the slew current.
Xmref_a pgate vref sdega vss sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion, nine times the first cut's area against flicker noise
Xmref_b mref_load feedback sdegb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches Xmref_a
XRref_dega sdega sref vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ 7.5 kOhm unit, cuts gm by about a quarter
XRref_degb sdegb sref vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ matches XRref_dega
Xpref_load mref_load mref_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror pole about five times the master loop's unity gain at ff, 1.98 V, -40 C
Xpref_out pgate mref_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xpref_load

* master current vref/Rb
* Every PMOS of this mirror is one 20 uA cell or a multiple of it: 20/2 LVT above a 7.5 kOhm unit (0.15 V),
* which cuts the flicker noise that the DAC copies from the master, with a series enable below vdd.
Xen_master emaster vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ always on, matches the precharge enables
Xpmaster feedback pgate smaster vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, gate within the amplifier's range at every corner
XRmaster emaster smaster vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRb feedback vss vss sky130_fd_pr__res_high_po w=1.41 l=192.93 $ 45 kOhm, same width as Rs and Rz so full scale tracks
* The compensation goes to vss, so the master gate starts low as the supply ramps and the mirrors charge
* every bias line at once. The amplifier then pulls the gate up to its final value.
XCcomp_ref1 pgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, with the next one the dominant pole
XCcomp_ref2 pgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
Cw_feedback feedback vss 20f $ wire load estimate

* mirror outputs
Xen_out_gm eout_gm vss vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ always on, matches the precharge enables
Xpout_gm ibias_gm pgate sout_gm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, twice the master so the transconductor's large mirror charges quickly
XRout_gma eout_gm sout_gm vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRout_gmb eout_gm sout_gm vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
* The first integrator's reference stays half a cell: its sink mirror, about 16 pF of gate, must charge
* within the reset at start-up. The second's is a quarter cell, for power, and integrator2 mirrors it up.
Xen_out_int1 eout_int1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ always on, matches the precharge enables
Xpout_int1 ibias_int1 pgate sout_int1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
XRout_int1a eout_int1 sout_int1m vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ two units in series for half a cell
XRout_int1b sout_int1m sout_int1 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_out_int2 eout_int2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, matches the precharge enables
Xpout_int2 ibias_int2 pgate sout_int2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA
XRout_int2a eout_int2 sout_int21 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ four units in series for a quarter cell
XRout_int2b sout_int21 sout_int22 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRout_int2c sout_int22 sout_int23 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRout_int2d sout_int23 sout_int2 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_out_dac eout_dac vss vdd vdd sky130_fd_pr__pfet_01v8 w=21.1 l=0.5 ad=6.12 as=6.12 pd=42.78 ps=42.78 $ always on, matches the precharge enables
* The DAC's reference diode takes about 20.5 uA, half its first value, for power: its noise now lies
* above the gate filter's corner, and the half sources keep their current through the doubled ratio.
Xpout_dac ibias_dac pgate sout_dac vdd sky130_fd_pr__pfet_01v8_lvt w=21.1 l=2 ad=6.12 as=6.12 pd=42.78 ps=42.78 $ about 20.5 uA, trimmed in design so that full scale is 0.300 V at tt
XRout_dac eout_dac sout_dac vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_out_cm eout_cm vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, matches the precharge enables
Xpout_cm vcm pgate sout_cm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA into Rcm, a quarter cell for power
XRout_cma eout_cm sout_cm1 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ four units in series for a quarter cell
XRout_cmb sout_cm1 sout_cm2 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRout_cmc sout_cm2 sout_cm3 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRout_cmd sout_cm3 sout_cm vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit

* precharge the DAC filter while rst is high
* Four copies of twice the DAC cell add exactly eight times its current on ibias_dac, for the DAC's replica diode.
* Their gates leave pgate while rst is low, so the release does not kick the master gate, and their enables
* stop the LVT leakage, which would otherwise add about 0.6% to the DAC current at ff_hot.
Xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
Xpass_n pgate rst prechg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
Xpass_p pgate rstb prechg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
Xpreoff prechg rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the copies off
Xen_pre1 epre1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=42.2 l=0.5 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ enable, on while rst is high
Xppre1 ibias_dac prechg spre1 vdd sky130_fd_pr__pfet_01v8_lvt w=42.2 l=2 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ twice Xpout_dac, as two cells
XRpre1a epre1 spre1 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRpre1b epre1 spre1 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_pre2 epre2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=42.2 l=0.5 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ enable, on while rst is high
Xppre2 ibias_dac prechg spre2 vdd sky130_fd_pr__pfet_01v8_lvt w=42.2 l=2 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ twice Xpout_dac, as two cells
XRpre2a epre2 spre2 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRpre2b epre2 spre2 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_pre3 epre3 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=42.2 l=0.5 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ enable, on while rst is high
Xppre3 ibias_dac prechg spre3 vdd sky130_fd_pr__pfet_01v8_lvt w=42.2 l=2 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ twice Xpout_dac, as two cells
XRpre3a epre3 spre3 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRpre3b epre3 spre3 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
Xen_pre4 epre4 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=42.2 l=0.5 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ enable, on while rst is high
Xppre4 ibias_dac prechg spre4 vdd sky130_fd_pr__pfet_01v8_lvt w=42.2 l=2 ad=12.24 as=12.24 pd=84.98 ps=84.98 $ twice Xpout_dac, as two cells
XRpre4a epre4 spre4 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit
XRpre4b epre4 spre4 vss sky130_fd_pr__res_high_po w=1.41 l=31.33 $ degeneration unit

* add wire loads
Cw_ibias_gm ibias_gm vss 20f $ wire load estimate
Cw_ibias_int1 ibias_int1 vss 30f $ wire load estimate
Cw_ibias_int2 ibias_int2 vss 30f $ wire load estimate
Cw_ibias_dac ibias_dac vss 30f $ wire load estimate

* common-mode reference, 11/9 of vref
XRcm vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=948 $ about 219 kOhm, 1.1 V at 5 uA after the quarter cell's mirror error
Xcm_decap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.9 pF, absorbs CMFB kickback
Cw_vcm vcm vss 50f $ wire load estimate

* switch-driver rail regulator, 14/9 of vref
Xmsw_a swgate vref swdega vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 0.45 V tail headroom
XRsw_dega swdega ssw vss sky130_fd_pr__res_high_po w=1.41 l=46.5 $ 11 kOhm, gm near 60 uS for a 1 MHz rail loop
Xmsw_b msw_load swsense swdegb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xmsw_a
XRsw_degb swdegb ssw vss sky130_fd_pr__res_high_po w=1.41 l=46.5 $ matches XRsw_dega
Xpsw_load msw_load msw_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low offset
Xpsw_out swgate msw_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xpsw_load
* The pass device is standard Vt. An LVT one set its gate within 0.25 V of vdd at ff_hot with the reset
* load, which put Xpsw_out in triode, and its Vsd - Vdsat at ss_cold fell to 0.06 V with the converting load.
Xpsw_pass vsw swgate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 0.14 V above Vdsat at ss_cold with the converting load, 46 uA
XRsw_top vsw swsense vss sky130_fd_pr__res_high_po w=1.41 l=145.1 $ 33.9 kOhm, vsw = 1.400 V at tt with the converting load, against the amplifier's offset
XRsw_bottom swsense vss vss sky130_fd_pr__res_high_po w=1.41 l=257.96 $ 60 kOhm, 15 uA minimum load
* The rail's own capacitor, about 15 pF, sits in the core beside the drivers.
XCcomp_sw1 vsw swgate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF Miller capacitor, with the next one it splits the poles
XCcomp_sw2 vsw swgate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
Cw_vsw vsw vss 50f $ wire load estimate

.ends bias
