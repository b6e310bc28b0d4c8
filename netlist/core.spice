* Quantizer core
.subckt core inp inn clk rst dacp dacn ibias vsw q vdd vss

* Clock buffer
Xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the pin edge
Xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharpens the pin edge
Xbuf2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flip-flop and the delay line
Xbuf2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the flip-flop and the delay line

* Delay line, clkd about 1.2 ns after clk
* Two matched RC sections with an inverter after each, so rise and fall delays are equal and clkd keeps the duty cycle of clk.
Xdelr1 clki delrc1 vss sky130_fd_pr__res_high_po w=1.41 l=14 $ 3.5 kOhm
Xdelc1 delrc1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, 0.27 ns with the resistor
Xdel1n del1 delrc1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the second stage
Xdel1p del1 delrc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to the second stage
Xdelr2 del1 delrc2 vss sky130_fd_pr__res_high_po w=1.41 l=14 $ 3.5 kOhm
Xdelc2 delrc2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, 0.27 ns with the resistor
Xdel2n del2 delrc2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the first stage
Xdel2p del2 delrc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to the first stage
Xdel3n del3 del2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, sharpens the edge
Xdel3p del3 del2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, sharpens the edge
Xdel4n clkd del3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout 4 into the window logic
Xdel4p clkd del3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fanout 4 into the window logic

* Latch clock, two inverters after clkd
* Delta is set for the drawn core's wiring (about 6 fF on clksb, 20 fF on clks and 31 fF on clkd), where
* the latch clock rises about 0.55 ns after the DAC current has fallen through half its step. On the bare
* schematic it is about 0.15 ns.
Xlat1n clksb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets delta
Xlat1p clksb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets delta
Xlat2n clks clksb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the latch tail, the precharge and 20 fF of wiring
Xlat2p clks clksb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the latch tail, the precharge and 20 fF of wiring

* Comparator
Xlatch inp inn clks sap san vdd vss strongarm

* Decision inverters, equal loads on both latch outputs
Xdecn dec san vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT, passes a slow latch output on, dec = 1 when inp > inn
Xdecp dec san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ LVT at its shortest length
Xdumn dum sap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the latch load
Xdump dum sap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the latch load

* Retiming and DAC
Xff dec clki clkb rst q qb vdd vss msff
Xgate clkd q qb rst vsw gate_ap gate_an gate_bp gate_bn vdd vss dac_gate
Xdac dacp dacn gate_ap gate_an gate_bp gate_bn ibias rst vdd vss dac

* Switch rail decoupling
Xdecap vss vsw vss vss sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ about 15 pF, holds vsw through a driver edge

.ends core
