* sievra_gm: nfet_01v8_lvt pair with push-pull output mirrors into node A

.subckt sievra_gm VDD VSS VIP VIN A VBN

* tail, 120 uA: four reference units
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* 2 Mohm bleed, about 0.2 uA into each load asleep
* With no current the loads leave D1 and D2 at VDD, and the pair's channel charge at wake
* lifted them 0.11 V past VDD at ff_hot, over the thin-oxide range. The bleed is
* res_high_po because the kit's res_xhigh_po gave TAIL a false operating point of 9.3 kV
* (transmit, ff_hot, 500 ohm).
XTB TAIL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* input pair, 300 um2 each for offset
* 0.19 uA/um gives gm/ID 22.6 and VGS 0.46 V (nfet_01v8_lvt_tt, L 1 um)
XM1 D1 VIP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=15 ad=43.5 as=43.5 pd=313 ps=313
XM2 D2 VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=15 ad=43.5 as=43.5 pd=313 ps=313

* load diodes, lvt so that VDD = 1.62 V leaves the pair in saturation
* L 1.5 um halves their share of the offset against L 1 um; L 2 um put their pole
* near 50 MHz and cost 6 degrees at ff_hot
* 50 mV across each 830 ohm source resistor cuts the mirrors' share of the offset by 1.7;
* more would take XM5 out of saturation at the positive peak at ss_cold
XM3 D1 D1 S3 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM4 D2 D2 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XR3 VDD S3 VDD sky130_fd_pr__res_high_po w=5 l=12
XR4 VDD S4 VDD sky130_fd_pr__res_high_po w=5 l=12

* output copies: the inverting side sources into A, the other side sinks from it
XM5 A D2 S5 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM6 G6 D1 S6 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XR5 VDD S5 VDD sky130_fd_pr__res_high_po w=5 l=12
XR6 VDD S6 VDD sky130_fd_pr__res_high_po w=5 l=12

* sinking mirror, 0.15 V across 2.5 kohm: its share of the offset falls by 2.5
XM7 D6 D6 S7 VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=7.25 as=7.25 pd=52 ps=52
XM8 D8 D6 S8 VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=7.25 as=7.25 pd=52 ps=52
XR7 S7 VSS VSS sky130_fd_pr__res_high_po w=4 l=29
XR8 S8 VSS VSS sky130_fd_pr__res_high_po w=4 l=29

* native cascodes: the two sinks see equal drains
* A follows G6 through the replica, and the lvt cascodes put A and the replica gate VGN
* 0.3 V higher, VGN past the thin-oxide range at ss_cold
XM7C G6 G6 D6 VSS sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 nf=5 ad=14.5 as=14.5 pd=103 ps=103
XM8C A G6 D8 VSS sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 nf=5 ad=14.5 as=14.5 pd=103 ps=103

* estimated wire loads
CWT TAIL VSS 20f
CWD1 D1 VSS 20f
CWD2 D2 VSS 20f
CWG6 G6 VSS 15f
CWD6 D6 VSS 10f
CWD8 D8 VSS 10f
CWS3 S3 VSS 10f
CWS4 S4 VSS 10f
CWS5 S5 VSS 10f
CWS6 S6 VSS 10f
CWS7 S7 VSS 10f
CWS8 S8 VSS 10f
.ends sievra_gm
