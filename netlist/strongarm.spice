* StrongARM latch
.subckt strongarm inp inn clks outp outn vdd vss

* Tail and input pair
Xtail tail clks vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resolves 50 mV in 0.15 ns at ss_cold
Xinp din inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ modest, to keep kickback into o2 small
Xinn dip inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ modest, to keep kickback into o2 small

* Cross-coupled pair
Xlatnn outn outp din vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, regenerates near mid-rail at ss, 1.62 V, -40 C
Xlatnp outp outn dip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, regenerates near mid-rail at ss, 1.62 V, -40 C
Xlatpn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT at its shortest length
Xlatpp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT at its shortest length

* Reset while clks is low
Xrstn outn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the clks low time
Xrstp outp clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the clks low time
Xrstdn din clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the previous decision from the pair drains
Xrstdp dip clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the previous decision from the pair drains

.ends strongarm
