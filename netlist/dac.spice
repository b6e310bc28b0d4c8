* Gated current DAC
.subckt dac dacp dacn gate_ap gate_an gate_bp gate_bn ibias vdd vss

* reference diode, 40 uA in four units
* Its gate drives the half sources directly. A filter here settles too slowly for the start-up at
* ss_cold once rst releases it, so the reference noise reaches the DAC unfiltered.
Xref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four 16/8 units, large area against flicker noise
Xrref1 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit, 0.2 V degeneration
Xrref2 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrref3 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit
Xrref4 sref vss vss sky130_fd_pr__res_high_po w=1.41 l=84.6 $ 20 kOhm unit

* two half sources, 110 uA each
* In the split phase each output takes its own half source, so the switches never form a differential pair whose flicker noise would reach o1.
Xsrc_a cs_a ibias sdeg_a vss sky130_fd_pr__nfet_01v8 w=176 l=8 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ eleven 16/8 units, 110 uA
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
Xsrc_b cs_b ibias sdeg_b vss sky130_fd_pr__nfet_01v8 w=176 l=8 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ eleven 16/8 units, 110 uA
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

Cw_cs_a cs_a vss 20f $ wire load estimate
Cw_cs_b cs_b vss 20f $ wire load estimate
.ends dac
