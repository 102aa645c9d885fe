Design notes
============

Each note records a failure met while designing the first cut, its cause and the fix. Figures are from ngspice runs of the schematic at tt unless a note says otherwise.

Transconductor systematic offset
--------------------------------

The first transconductor used plain mirrors. The copy of the non-inverting side ran with 1.2 V across it against 0.66 V on its diode, and the sinking output device saw node A (1.31 V) against 0.6 V on its diode. Channel-length modulation unbalanced the output by several microamps, which the loop cancelled with 2.8 mV of input offset (30 mV at OUT), and 8.5 mV once the mirrors were shortened to L = 1 um. The sinking pair is now a cascoded mirror on lvt devices, whose gate G6 sits within 30 mV of the pair's drains, so both copies see the drain voltages of their diodes. The offset at OUT is now 8.8 mV at tt.

Transconductor mirror pole
--------------------------

Load mirrors of 400 um2 (pfet_01v8_lvt, 100/4) put a pole near 5 MHz on the pair's drains, and the phase margin was 29 degrees at 1 kohm and 20 pF. The load and output mirrors are now 50/1, which moves that pole above 30 MHz. With the final lead capacitors the margin at tt is 52.8 to 80.1 degrees. The area advice of DR4 is not met by these devices, so their share of the offset is larger than the plan's budget. The mismatch row shows one sample of eight at 50.4 mV.

Pull-down switched on while asleep
----------------------------------

With the level-shift pfet diode in a well of its own on XMID, OUT sat 840 mV below VREF while asleep. The native diodes pulled XMID down to XUP, which is held at VSS while asleep, and the pfet diode's drain junction then clamped XDN to about 0.7 V, so the pull-down conducted 0.57 mA into the element. The pfet diode now shares the pull-down's well on OUT. Asleep, OUT now sits 21.5 mV below VREF at 1.5 kohm, the current drawn by the feedback network.

Dip at sleep entry
------------------

When EN fell, OUT dipped by 147 mV at 1.5 kohm and 10 pF. The top mirror stopped at once because its cascode gate is pulled to ground, the bottom mirror kept sinking while node A discharged, and the 4 um long pull on XUP turned the native pull-up off within 20 ns. The pull-down's quiescent current then flowed into the element alone. Two switches now stop both mirrors together, XUP is pulled by a 0.42/20 device, and XDN is pulled to OUT by a 4/1 pfet so that the pull-down turns off about as fast as the pull-up. The worst excursion at tt is now 32.9 mV. At ss_cold it is still 79.6 mV (pending).

Cascode gate too high
---------------------

Three 2/4 diodes at 5 uA put VCASN at 4.7 V, which left the top mirror almost no headroom. The diodes are now 10/1 and VCASN is 3.4 V at tt.

Phase margin at ff_hot
----------------------

With 0.2 pF across each R2 the phase margin was 44.1 degrees at ff_hot, 1.5 kohm and 30 pF, where the follower and the transconductor are fastest and the crossover reaches 12 MHz. A larger lead capacitor raises the margin but puts the R2 CF pole, which also sets the closed-loop roll-off, lower. At 0.29 pF the margin was 49 degrees and the bandwidth at ss_cold fell to 3.07 MHz. The capacitors are now 0.24 pF (11 by 11 um), which gives 47.4 degrees at ff_hot and 3.39 MHz at ss_cold.
