* Input transconductor
.subckt gm_input inp inn outp outn ibias vdd vss

* terminate and mirror ibias
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=3 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 40 uA reference, a fifth of a tail

* sense the input
XMinp casp inp srcp srcp sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ wide, low Vgs keeps the tail above 0.17 V at ss_cold
XMinn casn inn srcn srcn sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ wide, low Vgs keeps the tail above 0.17 V at ss_cold
XMtailp srcp ibias vss vss sky130_fd_pr__nfet_01v8 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ five times Mdiode, weak inversion, saturated at Vds 0.15 V; L=3 keeps the gate charge short for start-up
XMtailn srcn ibias vss vss sky130_fd_pr__nfet_01v8 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ five times Mdiode, as XMtailp
XRs srcp srcn vss sky130_fd_pr__res_high_po w=1.41 l=20.68 $ about 5 kOhm, sets Gm to 367 uS at tt

* cascode the outputs
XMcasp outp vcas casp casp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ body to source so that vcas fits under 1.62 V
XMcasn outn vcas casn casn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ body to source so that vcas fits under 1.62 V

* bleed current into the cascode sources
XRbleedp vdd bleedp vss sky130_fd_pr__res_high_po w=1.41 l=6.02 $ 0.2 V drop degenerates the bleeder
XRbleedn vdd bleedn vss sky130_fd_pr__res_high_po w=1.41 l=6.02 $ 0.2 V drop degenerates the bleeder
XMbleedp casp bleedgate bleedp vdd sky130_fd_pr__pfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 120 uA, six times Mbleedref
XMbleedn casn bleedgate bleedn vdd sky130_fd_pr__pfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 120 uA, six times Mbleedref

* set the bleeder gate
XMsinkbleed bleedgate ibias vss vss sky130_fd_pr__nfet_01v8 w=75 l=3 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 20 uA, half of Mdiode
XRbleedref vdd bleedref vss sky130_fd_pr__res_high_po w=1.41 l=42.16 $ six times Rbleedp
XMbleedref bleedgate bleedgate bleedref vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bleeder density at 20 uA

* bias the cascode gates
XMsinkcas casref ibias vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 10 uA, a quarter of Mdiode
XMcasref casref casref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ not degenerated, Mcasfeed needs 0.3 V at ss_cold
XMcasfeed vcas casref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 uA into Mcasrep
XMcasrep vcas vcas casrep casrep sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ an eighth of Mcasp, cascode density
XRcasrep casrep vss vss sky130_fd_pr__res_high_po w=1.41 l=334.79 $ holds the cascode sources near 0.76 V, tracks Rb

* add wire loads
Cw_outp outp vss 40f $ wire load estimate
Cw_outn outn vss 40f $ wire load estimate
Cw_srcp srcp vss 20f $ wire load estimate
Cw_srcn srcn vss 20f $ wire load estimate
.ends gm_input
