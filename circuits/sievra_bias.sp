* sievra_bias: resistor reference, mirror gates and the cascode gate

.subckt sievra_bias VDD VDDH VSS BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN

* enable inverter
XIP ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reference, 30 uA at tt
* the switch drops under 10 mV at 30 uA
XSW RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* about 35 kohm, sets (VDD - VGS)/R
XRREF RTOP VBN VSS sky130_fd_pr__res_high_po w=1.41 l=150
* long diode, the unit of every nfet_01v8 mirror
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNOFF VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 10 uA into the VDDH pfet reference
* a third of the unit; the 5 V cascode keeps VDDH off the thin drain
XNP NP1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 ad=0.96 as=0.96 pd=7.2 ps=7.2
XNPC VBP VDD NP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA unit of every VDDH pfet source
XPD VBP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOFF VBP BIAS_EN_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate, about 2.7 V from 5 uA in three diodes
XCS VCASN VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XC1 VCASN VCASN C1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XC2 C1 C1 C2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XC3 C2 C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCOFF VCASN BIAS_ENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sievra_bias
