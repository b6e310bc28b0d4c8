* Second integrator
.subckt integrator2 inp inn outp outn rst vcm ibias vdd vss

* Bias mirror
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA diode, long for matching
Xtailp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 30 uA split tail, 6x diode
Xtailn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 30 uA split tail, 6x diode
Xsinka sa ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA sense tail
Xsinkb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA sense tail
Xsinkr pref ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into the PMOS reference, twice the diode, so the loads' gate charges within the reset

* Degenerated gm2 pair
Xinp outp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ LVT for tail headroom at ss_cold, long for output resistance
Xinn outn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ LVT for tail headroom at ss_cold, long for output resistance
Xrdeg sp sn vss sky130_fd_pr__res_high_po w=1.41 l=45 $ 10.6 kOhm, gm2 about 122 uS differential

* Loads, fixed share
Xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 10 uA reference diode
Xloadp outp pref vdd vdd sky130_fd_pr__pfet_01v8 w=97.5 l=3 ad=28.275 as=28.275 pd=195.58 ps=195.58 $ 21 uA, long for output resistance near the swing limit
Xloadn outn pref vdd vdd sky130_fd_pr__pfet_01v8 w=97.5 l=3 ad=28.275 as=28.275 pd=195.58 ps=195.58 $ 21 uA, long for output resistance near the swing limit

* Loads, share set by CMFB2
* CMFB2 steers only this share, which keeps its loop gain below one where Rz makes the load resistive.
Xtrimp outp cy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 9 uA, 2x the sense diode
Xtrimn outn cy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 9 uA, 2x the sense diode

* CMFB2 sense pairs
Xsensep cx outp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, linear over the small o2 swing, twice the gm of 1/4
Xrefa cy vcm sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, linear over the small o2 swing, twice the gm of 1/4
Xsensen cx outn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, linear over the small o2 swing, twice the gm of 1/4
Xrefb cy vcm sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, linear over the small o2 swing, twice the gm of 1/4
Xdiodex cx cx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ balances the sense drains
Xdiodey cy cy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ LVT leaves sense drain headroom at ss_cold

* Zero resistor and C2
* Rz is kept small and C2 large, because Rz and the o2 node's own capacitance put a pole on the proportional path.
* The passive corners and temperature spread Rz C2/T by 1.8 times, and the loop's SQNR falls fast below
* about 1.5. Rz C2 = 1.96 T puts the crossings between 1.43 and 2.66. Rz is no longer,
* because Rz C_o2/T reaches 0.0299 at ss, 1.62 V, 125 C, high R and C; C2 is no larger, because a tenth
* more C2 slows o2's start-up past 2 us at ss_cold.
Xrzp outp zp vss sky130_fd_pr__res_high_po w=1.41 l=6.92 $ Rz 1.87 kOhm, Rz C2 = 1.96 T
Xrzn outn zn vss sky130_fd_pr__res_high_po w=1.41 l=6.92 $ Rz 1.87 kOhm, Rz C2 = 1.96 T
Xc2p1 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p2 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p3 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p4 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p5 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p6 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p7 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p8 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2p9 zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n1 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n2 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n3 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n4 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n5 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n6 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n7 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n8 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units
Xc2n9 zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of nine 1.8 pF units

* Reset switch
Xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Xrstn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT conducts at 1.1 V with 1.62 V gate drive
Xrstp outp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT conducts at 1.1 V at ss_cold

* Wire loads
Cw_outp outp vss 30f $ wire load estimate
Cw_outn outn vss 30f $ wire load estimate
Cw_sp sp vss 10f $ wire load estimate
Cw_sn sn vss 10f $ wire load estimate
.ends integrator2
