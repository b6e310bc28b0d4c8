* Gated current DAC
.subckt dac dacp dacn gate_p gate_n ibias rst vdd vss

* Reference diode, 20 uA
Xref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for matching and flicker noise
Xrref sref vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ 7.5 kOhm, 0.15 V degeneration

* Mirror gate filter
* A long LVT PMOS with its gate at vss is used as the resistor, because an NMOS from vdd runs out of gate drive at ss_cold.
* Its n-well is tied to ibias, so the body effect cannot turn it off.
Xrfilt1 ibias vss nfilt ibias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of a 3.5 MOhm triode resistor, corner below 10 kHz
Xrfilt2 nfilt vss ngate ibias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of a 3.5 MOhm triode resistor, corner below 10 kHz
Xcfilt vss ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF, LVT so it is inverted at the mirror gate voltage
Xbypn ibias rst ngate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles the filter during reset
Xbypp ibias rstb ngate ibias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts where the NMOS runs out of drive, shares the filter well
Xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* Current source, 11 times the reference
Xsrc cs ngate sdeg vss sky130_fd_pr__nfet_01v8 w=176 l=2 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ 220 uA, Vdsat about 0.15 V
Xrdeg1 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units matching the reference resistor
Xrdeg2 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg3 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg4 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg5 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg6 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg7 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg8 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg9 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg10 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units
Xrdeg11 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ one of 11 units

* Steering switches
Xswp dacp gate_p cs vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ fixed by the vsw replica in the bias block
Xswn dacn gate_n cs vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ fixed by the vsw replica in the bias block

Cw_cs cs vss 20f $ wire load estimate
Cw_ngate ngate vss 10f $ wire load estimate
.ends dac
