* sievra_tia: common-gate pair at A, 5 V cascode, unity mirrors into the follower

.subckt sievra_tia VDDH VSS A XUP XDN BD VBP VCASN VGN VGP AREP CN

* common-gate replica at half width and half current
XRS VGN VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRN VGN VGN AREP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRP VGP VGP AREP AREP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
* thin diode under the pfet puts the replica at about G6 of the transconductor,
* where its sourcing and sinking outputs see equal drains; w = 6 um follows G6 down
* to the native cascodes and keeps VGN 65 mV inside the thin-oxide range at ss_cold;
* wider lowers A further and costs phase margin at ff_hot (XCGP nears triode)
XRB VGP VGP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* common-gate pair, 20 uA standing
* the nfet runs at 1 uA/um, gm/ID 20 (nfet_01v8_lvt_tt, L 0.5 um)
XCGN CN VGN A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
XCGP BD VGP A A sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81

* shield for the thin nfet drain
XCAS TD VCASN CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41

* top mirror, unity, W/L 50 so that XUP can reach VDDH - 0.3 V
* Half the gate area of 100/2 moves the diode's pole out of the loop's band: 3.8 degrees
* more margin and 2.3 dB less HD2 (ff_hot and tt, schematic); at 50/1 the channel-length
* modulation of the outputs on the swinging X gave back 1.4 dB of HD2
XTD TD TD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.4 nf=5 ad=20.3 as=20.3 pd=144 ps=144
XTO XUP TD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.4 nf=5 ad=20.3 as=20.3 pd=144 ps=144

* bottom mirror, unity, W/L 50 so that XDN can reach 0.15 V at the negative peak;
* sized as the top mirror
XBD BD BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.4 nf=5 ad=20.3 as=20.3 pd=144 ps=144
XBO XDN BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.4 nf=5 ad=20.3 as=20.3 pd=144 ps=144

.ends sievra_tia
