* DAC switch drivers
.subckt dac_gate clkd q qb vsw gate_ap gate_an gate_bp gate_bn vdd vss

* Window logic, gate_ap = clkd or qb
Xpn1 np clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpn2 np qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpp1 npm qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, so both window edges track
Xpp2 np clkd npm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, clkd next to the output

* Window logic, gate_bn = clkd or q
Xnn1 nn clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnn2 nn q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnp1 nnm q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, so both window edges track
Xnp2 nn clkd nnm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, clkd next to the output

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

Cw_gate_ap gate_ap vss 10f $ wire load estimate
Cw_gate_an gate_an vss 10f $ wire load estimate
Cw_gate_bp gate_bp vss 10f $ wire load estimate
Cw_gate_bn gate_bn vss 10f $ wire load estimate
.ends dac_gate
