* sievra_bias: constant-gm reference, mirror gates and the cascode gate

.subckt sievra_bias VDD VDDH VSS BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN

* enable inverter
* The weak pull-up lets the transconductor run some 50 ns past BIAS_EN falling, while
* the 5 V side winds down, which shrinks the step on OUT at sleep entry.
XIP ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* constant-gm core, 10 uA a branch at tt
* gm of XMN1 is set by XRS alone; it runs at the input pair's 0.2 uA/um and L,
* so the pair's gm follows it (gm/ID 22.5, nfet_01v8_lvt_tt, L 1 um)
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=2 ad=7.25 as=7.25 pd=54 ps=54
* four times XMN1, which puts 50 mV across XRS
XMN2 N2 N1 RS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=8 ad=29 as=29 pd=212 ps=212
* 5 kohm for 10 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=42.4
* cascodes hold XMN2's drain at XMN1's, which takes most of the supply dependence out
XMN1C N1C N1C N1 VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=2 ad=7.25 as=7.25 pd=54 ps=54
XMN2C P N1C N2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=8 ad=29 as=29 pd=212 ps=212
* pfet unit w 5 l 2 at 1 uA/um: V_SG 0.75 V, gm/gds 156 (pfet_01v8_lvt_tt, L 2 um),
* so XMN2C keeps 0.25 V at VDD 1.62 V and cold; L 4 would take a third off the supply
* dependence but quadruple the load on P and lengthen the settling after BIAS_EN by 60%
XMP1 N1C P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12 ps=12
XMP2 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12 ps=12

* 30 uA unit diode of every nfet_01v8 mirror, six pfet units
* V_GS 0.77 V and gm/ID 9.1 at 3 uA/um (nfet_01v8_tt, L 2 um)
XMP3 VBN P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=4.35 pd=36 ps=36
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* 10 uA for the VDDH pfet reference, two pfet units into a matched nfet pair
* (a narrower copy of VBN falls in another W bin and gave 8.8 uA);
* the 5 V cascode keeps VDDH off the thin drain
XMP4 NQ P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12 ps=12
XNQ NQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNP NP1 NQ VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNPC VBP VDD NP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XNP's channel charge at wake, into a few fF with XNPC off, kicked NP1 to 2.5 V (ff_hot)
XCNP NP1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 10 uA unit of every VDDH pfet source
XPD VBP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascode gate, a copy of the common-gate replica at half current under a 5 V diode
* VCASN then sits a 5 V V_GS above the replica gate VGN and follows it over corners,
* which puts the common-gate drain CN near VGN. Three plain diodes put VCASN at 3.58 V
* and CN 2.09 V above VSS at ss_cold. XCC runs at half the density of XCAS, so CN
* sits some 0.1 V under VGN at ss_cold
XCS VCASN VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XCC VCASN VCASN CG VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCN CG CG CR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XCP CB CB CR CR sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCB CB CB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up
* S is high until N1 rises, and meanwhile XSUK pulls P down. XSUP passes 0.4 to 1.1 uA
* against 4 uA in XSUN at XMN1's density, so S then sits within 11 mV of VSS. XSUK is
* weak so that P does not fall far below its operating level
XSUP S ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUN S N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XSUK P S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* asleep
XPOFF1 P BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF1 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNOFF2 S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNOFF3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNOFF4 NQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPOFF VBP BIAS_EN_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCOFF VCASN BIAS_ENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CWN1 N1 VSS 20f
CWN1C N1C VSS 10f
CWN2 N2 VSS 10f
CWRS RS VSS 10f
CWP P VSS 30f
CWS S VSS 5f
CWNQ NQ VSS 10f
CWBN VBN VSS 100f
CWBP VBP VSS 100f
CWCAS VCASN VSS 100f
CWCG CG VSS 5f
CWCR CR VSS 5f
CWCB CB VSS 5f
.ends sievra_bias
