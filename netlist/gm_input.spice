* Input transconductor
.subckt gm_input inp inn outp outn ibias vdd vss

* terminate and mirror ibias
* Every NMOS of this mirror is built from one 20 uA cell, 100/2 with a 5.2 kOhm degeneration unit (0.1 V),
* so the ratios hold through the degeneration.
XMdiode ibias ibias sdiode vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ two cells, 40 uA reference
XRdiode1 sdiode vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRdiode2 sdiode vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit

* sense the input
XMinp casp inp srcp srcp sky130_fd_pr__nfet_01v8_lvt w=960 l=1 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ deep weak inversion, low Vgs for the tail headroom at ss_cold; L=1 for less DIBL
XMinn casn inn srcn srcn sky130_fd_pr__nfet_01v8_lvt w=960 l=1 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ as XMinp
XRs srcp srcn vss sky130_fd_pr__res_high_po w=1.41 l=20.68 $ about 5 kOhm, sets Gm

* sink the tails
* The degeneration cuts each tail's noise power to about a quarter. The input sees it through Rs/2.
* The cell's W/L of 50 keeps the tails off the saturation edge at ss, -40 C and low resistors, where the
* tail current is highest and the pair's sources lowest. A longer cell at the same W/L does not help.
* Each tail is two devices, because the kit has no nfet_01v8 bin at W = 1100.
XMtailp srcp ibias tailp vss sky130_fd_pr__nfet_01v8 w=550 l=2 ad=159.5 as=159.5 pd=1100.58 ps=1100.58 $ half of the 220 uA tail, whose current is set for HD3 at 125 C
XMtailp2 srcp ibias tailp vss sky130_fd_pr__nfet_01v8 w=550 l=2 ad=159.5 as=159.5 pd=1100.58 ps=1100.58 $ other half
XRtailp1 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp2 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp3 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp4 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp5 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp6 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp7 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp8 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp9 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp10 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailp11 tailp vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XMtailn srcn ibias tailn vss sky130_fd_pr__nfet_01v8 w=550 l=2 ad=159.5 as=159.5 pd=1100.58 ps=1100.58 $ as XMtailp
XMtailn2 srcn ibias tailn vss sky130_fd_pr__nfet_01v8 w=550 l=2 ad=159.5 as=159.5 pd=1100.58 ps=1100.58 $ as XMtailp2
XRtailn1 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn2 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn3 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn4 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn5 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn6 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn7 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn8 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn9 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn10 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRtailn11 tailn vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit

* cascode the outputs
XMcasp outp vcasp casp casp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ body to source so that vcasp fits under 1.62 V
XMcasn outn vcasn casn casn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ body to source so that vcasn fits under 1.62 V

* bootstrap each cascode gate on its own pair source
* The pair's drain then follows its source, so the pair keeps about 0.2 V of Vds at every corner and input,
* and its DIBL no longer bends the transfer at 125 C.
XMsinkcas casref ibias sinkcas vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half a cell, 10 uA
XRsinkcas1 sinkcas sinkcas1 vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ two units in series for half a cell
XRsinkcas2 sinkcas1 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XMcasref casref casref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ not degenerated, the feeds need 0.3 V at ss_cold
XMcasfeedp vcasp casref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 uA, half of XMcasref
XMcasfeedn vcasn casref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 uA, half of XMcasref
XMcasrepp vcasp vcasp shiftp shiftp sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ a sixteenth of XMcasp, cascode density
XMcasrepn vcasn vcasn shiftn shiftn sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ a sixteenth of XMcasn, cascode density
XRshiftp shiftp srcp vss sky130_fd_pr__res_high_po w=1.41 l=165 $ 38 kOhm, 0.19 V above the source at 5 uA
XRshiftn shiftn srcn vss sky130_fd_pr__res_high_po w=1.41 l=165 $ 38 kOhm, 0.19 V above the source at 5 uA

* bleed current into the cascode sources
XRbleedp vdd bleedp vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ 3.1 kOhm, 0.4 V drop degenerates the bleeder
XRbleedn vdd bleedn vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ 3.1 kOhm, 0.4 V drop degenerates the bleeder
XMbleedp casp bleedgate bleedp vdd sky130_fd_pr__pfet_01v8_lvt w=195 l=1 ad=56.55 as=56.55 pd=390.58 ps=390.58 $ 130 uA, thirteen times XMbleedref; LVT leaves room for the 0.4 V drop at ss_cold
XMbleedn casn bleedgate bleedn vdd sky130_fd_pr__pfet_01v8_lvt w=195 l=1 ad=56.55 as=56.55 pd=390.58 ps=390.58 $ 130 uA, thirteen times XMbleedref

* set the bleeder gate
XMsinkbleed bleedgate ibias sinkbleed vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half a cell, 10 uA
XRsinkbleed1 sinkbleed sinkbleed1 vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ two units in series for half a cell
XRsinkbleed2 sinkbleed1 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.22 $ degeneration unit
XRbleedref vdd bleedref vss sky130_fd_pr__res_high_po w=1.41 l=172.3 $ 40 kOhm
XMbleedref bleedgate bleedgate bleedref vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ bleeder density at 10 uA

* add wire loads
Cw_outp outp vss 40f $ wire load estimate
Cw_outn outn vss 40f $ wire load estimate
Cw_srcp srcp vss 20f $ wire load estimate
Cw_srcn srcn vss 20f $ wire load estimate
.ends gm_input
