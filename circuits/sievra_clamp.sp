* sievra_clamp: OUT to VREF and XMID to OUT while CLAMP is high

.subckt sievra_clamp VDDH VSS OUT VREF XMID CLAMP_H CLAMPB_H

* about 100 ohm at mid-rail
* The clamp holds OUT through the sleep entry while the follower's quiescent imbalance,
* and then the core winding down, flow through it: at 200 ohm that moved OUT by 6.5 mV
* at ff_hot, 1.5 kohm (transmit bench)
XNO OUT CLAMP_H VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=162 ps=162
XPO OUT CLAMPB_H VREF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46.4 as=46.4 pd=324 ps=324

* follower input to its output
XNX XMID CLAMP_H OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPX XMID CLAMPB_H OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41

.ends sievra_clamp
