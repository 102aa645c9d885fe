* sievra_feedback: gain-of-10 difference network from one 4.75 kohm res_high_po unit

.subckt sievra_feedback INP INN VIP VIN OUT VREF VDDH VSS BIAS_EN_H BIAS_ENB_H

* R1, two units (9.5 kohm, plus the 500 ohm source)
XR1P1 INP 1P_1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR1P2 1P_1 VIP VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR1N1 INN 1N_1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR1N2 1N_1 VIN VSS sky130_fd_pr__res_high_po w=2.85 l=40.5

* R2, 21 units (99.75 kohm)
XR2P1 VIP 2P_1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P2 2P_1 2P_2 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P3 2P_2 2P_3 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P4 2P_3 2P_4 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P5 2P_4 2P_5 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P6 2P_5 2P_6 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P7 2P_6 2P_7 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P8 2P_7 2P_8 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P9 2P_8 2P_9 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P10 2P_9 2P_10 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P11 2P_10 2P_11 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P12 2P_11 2P_12 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P13 2P_12 2P_13 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P14 2P_13 2P_14 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P15 2P_14 2P_15 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P16 2P_15 2P_16 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P17 2P_16 2P_17 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P18 2P_17 2P_18 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P19 2P_18 2P_19 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P20 2P_19 2P_20 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2P21 2P_20 2P_21 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N1 VIN 2N_1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N2 2N_1 2N_2 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N3 2N_2 2N_3 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N4 2N_3 2N_4 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N5 2N_4 2N_5 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N6 2N_5 2N_6 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N7 2N_6 2N_7 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N8 2N_7 2N_8 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N9 2N_8 2N_9 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N10 2N_9 2N_10 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N11 2N_10 2N_11 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N12 2N_11 2N_12 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N13 2N_12 2N_13 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N14 2N_13 2N_14 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N15 2N_14 2N_15 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N16 2N_15 2N_16 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N17 2N_16 2N_17 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N18 2N_17 2N_18 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N19 2N_18 2N_19 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N20 2N_19 2N_20 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XR2N21 2N_20 2N_21 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5

* sleep switches at the VREF and OUT ends, matched, so that asleep no current
* flows from VREF or OUT into the DAC and the thin input gates stay at its level
XSPN 2P_21 BIAS_EN_H VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSPP 2P_21 BIAS_ENB_H VREF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81 ps=81
XSNN 2N_21 BIAS_EN_H OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSNP 2N_21 BIAS_ENB_H OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81 ps=81

* lead capacitors across R2, 0.2 pF
* R2 CF is also the closed-loop pole, so a lead capacitor buys phase dearly: 0.24 pF took
* 15% of the bandwidth at ss_hot, 500 ohm, 10 pF for 3.5 degrees at ff_hot, which the
* node-X network of the follower gives for less
XCFP VIP VREF sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFN VIN OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends sievra_feedback
