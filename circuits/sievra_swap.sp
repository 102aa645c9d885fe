* sievra_swap: polarity exchange of the DAC inputs ahead of R1

.subckt sievra_swap INP INN R1P R1N INV_H INVB_H VSS

* about 20 ohm at the DAC's common mode with the gate at VDDH (29 ohm at ss_hot),
* 0.2% of R1 and the source; either polarity passes through one switch of the same
* size, so both see the same source resistance
XSP INP INVB_H R1P VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=206 ps=206
XSN INN INVB_H R1N VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=206 ps=206

* exchanged pair
XXP INP INV_H R1N VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=206 ps=206
XXN INN INV_H R1P VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=206 ps=206

* estimated wire loads, the crossing wires equal on both sides
CWP R1P VSS 20f
CWN R1N VSS 20f
CWIP INP VSS 10f
CWIN INN VSS 10f
.ends sievra_swap
