* First integrator
.subckt integrator1 outp outn rst vcm ibias vdd vss

* source the output current
XRloadp vdd loadp vss sky130_fd_pr__res_high_po w=5 l=10.86 $ 0.15 V drop, wide for matching
XRloadn vdd loadn vss sky130_fd_pr__res_high_po w=5 l=10.86 $ 0.15 V drop, wide for matching
XMloadp outp loadgate loadp vdd sky130_fd_pr__pfet_01v8 w=600 l=1.5 ad=174 as=174 pd=1200.58 ps=1200.58 $ about 195 uA, wide for Vsd margin at o1 = 1.22 V on 1.62 V and 125 C, long against flicker noise
XMloadn outn loadgate loadn vdd sky130_fd_pr__pfet_01v8 w=600 l=1.5 ad=174 as=174 pd=1200.58 ps=1200.58 $ as XMloadp

* integrate on MIM capacitors
* 27 pF a side holds the o1 peak under 120 mV at ff, 1.98 V, -40 C, low R and C, where the DAC current
* is highest and Rz C2/T lowest.
XCp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp5 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp6 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp7 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp8 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp9 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp10 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp11 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp12 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp13 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp14 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCp15 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn5 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn6 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn7 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn8 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn9 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn10 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn11 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn12 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn13 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn14 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side
XCn15 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 15 x 1.8 pF per side

* short the outputs in reset
XMrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XMrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMresetn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vth, o1 sits at 1.1 V
XMresetp outp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vth, conducts at 1.1 V at ss_cold

* terminate and mirror ibias
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 10 uA reference
XMtaila taila ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 10 uA sense pair tail
XMtailb tailb ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 10 uA sense pair tail
XMsink loadgate ibias vss vss sky130_fd_pr__nfet_01v8 w=359 l=4 ad=104.11 as=104.11 pd=718.58 ps=718.58 $ 59 uA, Mreplica 38 uA plus Mfold 21 uA

* sense the output common mode
XMsensep sense outp degp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate input, o1 sees no resistor
XMrefa balance vcm degra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches Msensep
XMsensen sense outn degn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate input, o1 sees no resistor
XMrefb balance vcm degrb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches Msensen
XRdegp degp taila vss sky130_fd_pr__res_high_po w=1.41 l=59.49 $ keeps the loop gain flat over the o1 swing
XRdegra degra taila vss sky130_fd_pr__res_high_po w=1.41 l=59.49 $ keeps the loop gain flat over the o1 swing
XRdegn degn tailb vss sky130_fd_pr__res_high_po w=1.41 l=59.49 $ keeps the loop gain flat over the o1 swing
XRdegrb degrb tailb vss sky130_fd_pr__res_high_po w=1.41 l=59.49 $ keeps the loop gain flat over the o1 swing

* fold the sense current onto the load gate
XMsense sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vth keeps the sense pairs out of triode at ss_cold
XMbalance balance balance vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds the reference drains at the sense voltage
XMfold loadgate sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice Msense
XRreplica vdd replica vss sky130_fd_pr__res_high_po w=1.41 l=15.9 $ five times Rloadp, 0.15 V drop
XMreplica repdrain loadgate replica vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ a fifth of a load
XMrepcas loadgate loadgate repdrain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ holds the replica drain near o1 at every corner

* add wire loads
Cw_outp outp vss 40f $ wire load estimate
Cw_outn outn vss 40f $ wire load estimate
Cw_loadgate loadgate vss 20f $ wire load estimate
.ends integrator1
