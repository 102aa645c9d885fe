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

Bias over corners
-----------------

The first bias took every current from (VDD − V_GS)/R into an nfet_01v8 diode. The tail current then ran 37% low at ss_cold and 60% high at ff_hot, and with the same core the loop's crossover spread from 2.92 MHz (ss_hot, 500 ohm) to 12.3 MHz (ff_hot, 1.5 kohm). The bias is now a constant-gm reference of 10 uA a branch at tt. XMN2 is four times XMN1 and has XRS in its source, so the loop sets the gm of XMN1 to about 1.1/R. XMN1 runs at the input pair's current density and length, which makes the pair's gm a fixed multiple of it. What is left is the spread of res_high_po, which is 12% high at ss_cold, 17% high at ss_hot and 12% low at ff_hot. Cascodes hold the drain of XMN2 at that of XMN1. Without them the pair's gm at tt moved by 9.5% between VDD = 1.62 V and 1.98 V, and with them it moves by 4.2%.

VBP follows the same current. The common-gate pair, the follower near threshold and the 5 V mirrors all run in weak inversion, where gm is I/(n U_T), and the constant-gm current keeps their gm, and so the poles at A, X and OUT, in step with the transconductor's. The lead zero of the feedback network scales with R as well. In the first cut the VBP units carried 8.8 uA at tt instead of 10 uA, because the 3.3 um copy of VBN fell in another W bin of nfet_01v8. A matched pair of unit devices now gives 10.1 uA, which raises the VDDH currents of the core by 13% to their design values.

The self-biased loop also rests at zero current, so it has a start-up circuit. While BIAS_EN is high and N1 is still low, a weak pfet pulls S up and a weak nfet then pulls P down until the core conducts. XSUN pulls S back down once N1 is up. Asleep, every gate of the reference is pulled off and the start-up has no current path. The first start-up pulled P to ground and overshot to five times the operating current, and with 4 um pfets on P the recovery took 0.75 us at ss_hot. A weak kick and 2 um pfets bring it under 0.5 us.

The figures below are from the gm and startup benches (signoff sim, schematic, 1 kohm and 20 pF for the start-up). The gm bench holds A on G6 and takes gm as the output current per volt of differential input. That figure spreads more than the pair's own gm (−14% to +17%), because the output mirrors lose 4% to 13% of the current to output conductance, most at ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail current
     - gm
     - VBP unit
     - Settling after BIAS_EN
     - Settling after the rails
   * - tt
     - 117.8 uA
     - 1.267 mS
     - 10.1 uA
     - 0.26 us
     - 0.07 us
   * - ss_cold
     - 93.8 uA
     - 1.014 mS
     - 7.9 uA
     - 0.40 us
     - 0.22 us
   * - ss_hot
     - 112.9 uA
     - 1.019 mS
     - 9.6 uA
     - 0.47 us
     - 0.25 us
   * - ff_hot
     - 159.8 uA
     - 1.535 mS
     - 13.8 uA
     - 0.24 us
     - 0.05 us

Settling counts until both unit currents and VCASN stay within 1% of their operating point, and a start that never gets there is given its whole window. With the rails rising in 50 us instead of 1 us, the bias was settled before the rails were valid at ss_cold and ff_hot.

With this bias and the present core, the loop bench on the schematic gives a crossover from 4.72 MHz (ss_hot, 500 ohm, 30 pF) to 12.9 MHz (ff_hot, 1.5 kohm, 10 pF) and a phase margin from 47.0 degrees (ff_hot, 1.5 kohm, 30 pF) upwards. The lowest bandwidth is 4.27 MHz (ss_hot, 500 ohm, 10 pF) and the worst HD2 is −41.0 dBc (ss_cold, 1.5 kohm, 30 pF). Quiescent power at tt is 1.64 mW and the power-down current at ff_hot is 0.15 uA.
