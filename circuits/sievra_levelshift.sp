* sievra_levelshift: cross-coupled VDD to VDDH shifter, no static current

.subckt sievra_levelshift VDD VDDH VSS IN OUT OUTB

XIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pull-downs overpower the long cross-coupled loads at VDD = 1.62 V
XN1 LATB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 LAT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* skewed loads
* With VDD absent neither pull-down conducts, so the loads alone decide the latch as VDDH
* rises. XP1 carries 3.5 times the current of XP2, which sets LATB high and LAT low as
* though IN were low: switches open and the straight exchange pair closed. Their gate
* areas are equal, so VDDH couples into both nodes alike. The pull-downs still flip
* the latch at VDD = 1.2 V at ss_cold.
XP1 LATB LAT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.68 ps=2.68
XP2 LAT LATB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slow output inverters
* Long devices ramp the switch gates over some 30 ns, so the charge that the
* clamp and sleep switches move reaches OUT while a conducting path can return it.
* The switches open at half the rate at which they close: XONS and XOBPS, always on,
* halve the pull-down of OUT and the pull-up of OUTB. The loop then follows the clamp's
* release, which kicked OUT 1.5 mV further at the full rate (ff_hot, 1.5 kohm, 10 pF).
* Their gates are tied off so that LAT and LATB carry no more load.
XOP OUT LATB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XON OUT LATB ONS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XONS ONS VDDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOBP OUTB LAT OBPS VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOBPS OBPS VSS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOBN OUTB LAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sievra_levelshift
