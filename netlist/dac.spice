* Gated current DAC
.subckt dac dacp dacn gate_ap gate_an gate_bp gate_bn ibias rst vdd vss

* reference diode, 20 uA in two units; the gate filter removes its noise above about 0.8 kHz
Xref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two 16/8 units, 10 uA each like every unit of the array
Xrref1 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit, 0.2 V degeneration
Xrref2 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit

* filter the half sources' gate, corner near 0.8 kHz
* Its kT/C on about 100 pF, with the half sources' gates, is the largest term this filter leaves in band.
Xrfilt1 ibias filt1 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ 125 um unit, sixteen in series make the 2 MOhm and fit the drawn strip
Xrfilt2 filt1 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt3 filt2 filt3 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt4 filt3 filt4 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt5 filt4 filt5 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt6 filt5 filt6 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt7 filt6 filt7 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt8 filt7 filt8 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt9 filt8 filt9 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt10 filt9 filt10 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt11 filt10 filt11 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt12 filt11 filt12 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt13 filt12 filt13 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt14 filt13 filt14 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt15 filt14 filt15 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xrfilt16 filt15 filt vss sky130_fd_pr__res_high_po w=0.35 l=125 $ unit
Xcfilt1 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF MOS capacitor unit, inverted at the 0.9 to 1.0 V gate
Xcfilt2 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt3 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt4 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt5 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt6 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt7 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt8 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt9 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt10 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt11 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt12 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt13 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt14 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt15 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt16 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt17 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt18 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt19 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt20 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt21 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt22 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt23 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit
Xcfilt24 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor unit

* precharge the filter while rst is high
* While rst is high the bias block adds eight times the reference current on ibias. The replica has eight
* times the reference units, so the filtered gate settles onto the reference voltage through the bypass.
Xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
Xbypass_n ibias rst filt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT, passes the 1 V gate at ss_cold
Xbypass_p ibias rstb filt vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, with the NMOS about 1 kOhm
Xrep repdrain ibias srep vss sky130_fd_pr__nfet_01v8 w=256 l=8 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ sixteen 16/8 units, eight times Xref
Xrrep1 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep2 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep3 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep4 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep5 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep6 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep7 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep8 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep9 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep10 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep11 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep12 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep13 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep14 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep15 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrrep16 srep vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
* The replica's switch sits in its drain, so its drop never enters the gate voltage. L = 0.5 keeps its
* leakage out of the reference at 125 C.
Xrep_switch ibias rst repdrain vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, so its drop costs the replica under 0.1% of current

* two half sources, 110 uA each
* In the split phase each output takes its own half source, so the switches never form a differential pair whose flicker noise would reach o1.
Xsrc_a cs_a filt sdeg_a vss sky130_fd_pr__nfet_01v8 w=176 l=8 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ eleven 16/8 units, 110 uA
Xrdeg_a1 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ one of eleven units matching Rref
Xrdeg_a2 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a3 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a4 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a5 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a6 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a7 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a8 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a9 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a10 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_a11 sdeg_a vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xsrc_b cs_b filt sdeg_b vss sky130_fd_pr__nfet_01v8 w=176 l=8 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ eleven 16/8 units, 110 uA
Xrdeg_b1 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ one of eleven units matching Rref
Xrdeg_b2 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b3 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b4 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b5 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b6 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b7 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b8 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b9 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b10 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit
Xrdeg_b11 sdeg_b vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ unit

* steering switches, one pair for each half source
Xsw_ap dacp gate_ap cs_a vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ vsw is regulated for this size at 110 uA
Xsw_an dacn gate_an cs_a vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ vsw is regulated for this size at 110 uA
Xsw_bp dacp gate_bp cs_b vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ vsw is regulated for this size at 110 uA
Xsw_bn dacn gate_bn cs_b vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ vsw is regulated for this size at 110 uA

.ends dac
