* sievra_follower: level-shift diodes and the complementary source follower

.subckt sievra_follower VDDH VSS XUP XMID XDN OUT BIAS_EN_H BIAS_ENB_H

* level-shift diodes carry the 20 uA standing current
* At 85% of a pull unit they set 3.5 times their current in the pulls (180 uA at tt), which
* puts the follower's pole at 30 pF out of the loop's band and raises its gain into
* 500 ohm, and so the crossover at ss_hot; 80% would take quiescent power over 1.8 mW
* the pfet diode shares the pull-down well on OUT, so asleep its drain junction cannot pull XDN low
XDU1 XUP XUP XMID VSS sky130_fd_pr__nfet_05v0_nvt w=85 l=0.9 nf=5 ad=24.65 as=24.65 pd=176 ps=176
XDU2 XUP XUP XMID VSS sky130_fd_pr__nfet_05v0_nvt w=85 l=0.9 nf=5 ad=24.65 as=24.65 pd=176 ps=176
XDD1 XDN XDN XMID OUT sky130_fd_pr__pfet_g5v0d10v5 w=340 l=0.5 nf=20 ad=98.6 as=98.6 pd=692 ps=692
XDD2 XDN XDN XMID OUT sky130_fd_pr__pfet_g5v0d10v5 w=340 l=0.5 nf=20 ad=98.6 as=98.6 pd=692 ps=692

* native pull-up, 600 um in 100 um units for 2 mA peak
* body on VSS, so V_GS(2 mA) reaches 0.74 V with OUT at 3.25 V (hd2 bench, ss_cold, 500 ohm)
XPU1 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206
XPU2 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206
XPU3 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206
XPU4 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206
XPU5 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206
XPU6 VDDH XUP OUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=29 as=29 pd=206 ps=206

* pull-down, 2.4 mm at L = 0.5 um in 20 um fingers
* V_SG(2 mA) 1.14 V at ss, 0 C (pfet_g5v0d10v5_ss, 0.83 uA/um)
* its own n-well is tied to OUT, so it has no body effect
XPD1 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812
XPD2 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812
XPD3 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812
XPD4 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812
XPD5 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812
XPD6 VSS XDN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=812 ps=812

* node-X compensation, equal on both gates: 0.17 pF through 38 kohm to VSS
* The capacitance sets the crossover with the devices' own, chosen against ff_hot,
* 1.5 kohm, 30 pF and an element of C0 30 pF; the resistor's zero near 24 MHz returns
* phase at the crossover, which lets the capacitor be smaller and keeps loop gain at
* 4 MHz for HD2 (loop and hd2 benches)
XRXU1 XUP CXU1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU2 CXU1 CXU2 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU3 CXU2 CXU3 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU4 CXU3 CXU4 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU5 CXU4 CXU5 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU6 CXU5 CXU6 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU7 CXU6 CXU7 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXU8 CXU7 CXU8 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD1 XDN CXD1 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD2 CXD1 CXD2 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD3 CXD2 CXD3 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD4 CXD3 CXD4 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD5 CXD4 CXD5 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD6 CXD5 CXD6 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD7 CXD6 CXD7 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XRXD8 CXD7 CXD8 VSS sky130_fd_pr__res_high_po w=2.85 l=40.5
XCXU CXU8 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCXD CXD8 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* sleep pulls: the mirrors stop at once, then XDN reaches OUT about as fast as XUP
* leaves it, so neither half drives OUT alone
XSU XUP BIAS_ENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD XDN BIAS_EN_H OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* XMID held on OUT while asleep, so the clamp finds it there at wake
XSM XMID BIAS_EN_H OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sievra_follower
