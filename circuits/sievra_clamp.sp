* sievra_clamp: OUT and XMID to VREF while CLAMP is high

.subckt sievra_clamp VDDH VSS OUT VREF XMID CLAMP_H CLAMPB_H

* OUT to VREF, 27 to 41 ohm over the corners
* At VREF the pfet moves 0.65 to 0.72 times the nfet's channel and overlap charge per um,
* so it is 1.45 times as wide and the two charges cancel as the clamp opens. The sleep
* entry is held through the pair, which conducts at least as well as the 80 and 160 um
* pair that it replaces.
XNO OUT CLAMP_H VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=5 ad=26.1 as=26.1 pd=186 ps=186
XPO OUT CLAMPB_H VREF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=130 l=0.5 nf=5 ad=37.7 as=37.7 pd=266 ps=266

* XMID to VREF, in the same ratio
* In the running follower XMID sits some 6 mV below OUT. Held on OUT, XMID made the
* pulls drive about 60 uA into the clamp, which charged the load once the clamp opened
* (+12 mV at ff_hot, 1.5 kohm, 10 pF). Held on VREF, the follower keeps its own offset
* and OUT moves by about that much at the release.
XNX XMID CLAMP_H VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6
XPX XMID CLAMPB_H VREF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41

.ends sievra_clamp
