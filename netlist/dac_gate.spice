* DAC switch drivers
.subckt dac_gate clkd q qb rst vsw gate_ap gate_an gate_bp gate_bn vdd vss

* Window logic, gate_ap = clkd or qb or rst
* rst holds the window closed, so both half sources stay split and the drivers stay still in reset.
Xpn0 np rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the clkd input
Xpp0 npr rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three-high stack of W=6 drives like the two-high W=4 it replaced
Xpn1 np clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpn2 np qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpp1 npm qb npr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT like the driver below, so both window edges track
Xpp2 np clkd npm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT like the driver below, clkd next to the output

* Window logic, gate_bn = clkd or q or rst
Xnn0 nn rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the clkd input
Xnp0 nnr rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches Xpp0
Xnn1 nn clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnn2 nn q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnp1 nnm q nnr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT like the driver below, so both window edges track
Xnp2 nn clkd nnm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT like the driver below, clkd next to the output

* Complements for the other switch of each pair
Xpbn npb np vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage, its skew is covered by the slow fall below
Xpbp npb np vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage
Xnbn nnb nn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage
Xnbp nnb nn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage

* Final inverters on the vsw rail
* Their PMOS sit in an n-well tied to vsw, so the threshold is not raised by the body.
* Each rises fast and falls slowly, so the switch being turned on conducts before its partner lets go
* and the half source never loses its headroom. The overlap is the same at both window edges.
Xapn gate_ap np vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall for make-before-break
Xapp gate_ap np vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast rise of a 0.5 pF switch gate from vsw
Xann gate_an npb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall for make-before-break
Xanp gate_an npb vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast rise
Xbnn gate_bn nn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall for make-before-break
Xbnp gate_bn nn vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast rise
Xbpn gate_bp nnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall for make-before-break
Xbpp gate_bp nnb vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast rise

* Dummy load on vsw while rst is high
* The drivers are still in reset, so this load draws the charge of the two switch gates that each clock
* charges in conversion. The rail then carries the same load on both sides of the release and does not droop.
Xdumn1 dumnand clkd dumnm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum NAND
Xdumn2 dumnm rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum NAND
Xdump1 dumnand clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum NAND
Xdump2 dumnand rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum NAND
Xdumdn dumload dumnand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the switch drivers
Xdumdp dumload dumnand vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the switch drivers
Xdumcap vss dumload vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the charge of two switch gates from vsw
.ends dac_gate
