* sievra_tia: common-gate pair at A, 5 V cascode, unity mirrors into the follower

.subckt sievra_tia VDDH VSS A XUP XDN BD VBP VCASN VGN VGP AREP CN

* common-gate replica at half width and half current
XRS VGN VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRN VGN VGN AREP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRP VGP VGP AREP AREP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
* thin diode under the pfet puts the replica at about G6 of the transconductor,
* where its sourcing and sinking outputs see equal drains; w = 3 um keeps A 0.37 V
* under VDD at ss_cold (quiescent bench)
XRB VGP VGP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* common-gate pair, 20 uA standing
* the nfet runs at 1 uA/um, gm/ID 20 (nfet_01v8_lvt_tt, L 0.5 um)
XCGN CN VGN A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
XCGP BD VGP A A sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81

* shield for the thin nfet drain
XCAS TD VCASN CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41

* top mirror, unity, wide so that XUP can reach VDDH - 0.3 V
* V_SG 1.14 V at 0.2 uA/um (pfet_g5v0d10v5_tt, L 2 um)
XTD TD TD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=206 ps=206
XTO XUP TD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=206 ps=206

* bottom mirror, unity, wide so that XDN can reach 0.15 V at the negative peak
* V_GS 0.85 V and gm/gds 1100 at 0.2 uA/um (nfet_g5v0d10v5_tt, L 2 um)
XBD BD BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=206 ps=206
XBO XDN BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=206 ps=206

.ends sievra_tia
