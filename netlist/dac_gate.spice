* DAC switch drivers
.subckt dac_gate clkd q qb vsw gate_p gate_n vdd vss

* Window logic, gate_p = clkd or qb
Xpn1 np clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpn2 np qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xpp1 npm qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, so both window edges track
Xpp2 np clkd npm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, clkd next to the output

* Window logic, gate_n = clkd or q
Xnn1 nn clkd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnn2 nn q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the wide LVT PMOS below
Xnp1 nnm q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, so both window edges track
Xnp2 nn clkd nnm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT like the driver below, clkd next to the output

* Final inverters on the vsw rail
* Their PMOS sit in an n-well tied to vsw, so the threshold is not raised by the body.
Xdpn gate_p np vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ discharges the 0.5 pF switch gate
Xdpp gate_p np vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast turn-on of a 0.5 pF switch gate from vsw
Xdnn gate_n nn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ discharges the 0.5 pF switch gate
Xdnp gate_n nn vsw vsw sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, fast turn-on of a 0.5 pF switch gate from vsw

Cw_gate_p gate_p vss 10f $ wire load estimate
Cw_gate_n gate_n vss 10f $ wire load estimate
.ends dac_gate
