* sievra_gm: nfet_01v8_lvt pair with push-pull output mirrors into node A

.subckt sievra_gm VDD VSS VIP VIN A VBN

* tail, 120 uA: four reference units
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair, 300 um2 each for offset
* 0.19 uA/um gives gm/ID 22.6 and VGS 0.46 V (nfet_01v8_lvt_tt, L 1 um)
XM1 D1 VIP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=15 ad=43.5 as=43.5 pd=313 ps=313
XM2 D2 VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=15 ad=43.5 as=43.5 pd=313 ps=313

* load diodes, lvt so that VDD = 1.62 V leaves the pair in saturation
* L 1.5 um halves their share of the offset against L 1 um; L 2 um put their pole
* near 50 MHz and cost 6 degrees at ff_hot
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM4 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103

* output copies: the inverting side sources into A, the other side sinks from it
* the sinking pair at L 2 um runs at gm/ID 9.7 instead of 13 (nfet_01v8_lvt_tt, 2.4 uA/um),
* which halves the largest share of the offset
XM5 A D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM6 G6 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM7 D6 D6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=7.25 as=7.25 pd=52 ps=52
XM8 D8 D6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=7.25 as=7.25 pd=52 ps=52

* cascodes: the two sinks see equal drains
* wide and short, so G6 sits some 0.15 V lower and leaves the copy XM6 room at VDD = 1.62 V;
* at 25/1 the offset at OUT reached -39 mV at ff, 85 C and 1.62 V
XM7C G6 G6 D6 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=29 as=29 pd=206 ps=206
XM8C A G6 D8 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=29 as=29 pd=206 ps=206

* estimated wire loads
CWT TAIL VSS 20f
CWD1 D1 VSS 20f
CWD2 D2 VSS 20f
CWG6 G6 VSS 15f
CWD6 D6 VSS 10f
CWD8 D8 VSS 10f
.ends sievra_gm
