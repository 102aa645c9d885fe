Design notes
=====

Each note records a failure met while designing, its cause and the fix, in the order in which they were met. A later note can replace an earlier fix, and then says so. Figures up to "Bias over corners" are from ngspice runs of the schematic at tt unless a note says otherwise. Later notes name their netlist, and from "Node A at ss_cold" on most are from `signoff sim` on the extracted core.

Transconductor systematic offset
--------------------------------

The first transconductor used plain mirrors. The copy of the non-inverting side ran with 1.2 V across it against 0.66 V on its diode, and the sinking output device saw node A (1.31 V) against 0.6 V on its diode. Channel-length modulation unbalanced the output by several microamps, which the loop cancelled with 2.8 mV of input offset (30 mV at OUT), and 8.5 mV once the mirrors were shortened to L = 1 um. The sinking pair is now a cascoded mirror on lvt devices, whose gate G6 sits within 30 mV of the pair's drains, so both copies see the drain voltages of their diodes. The offset at OUT is now 8.8 mV at tt.

Transconductor mirror pole
--------------------------

Load mirrors of 400 um2 (pfet_01v8_lvt, 100/4) put a pole near 5 MHz on the pair's drains, and the phase margin was 29 degrees at 1 kohm and 20 pF. The load and output mirrors became 50/1, which moved that pole above 30 MHz. The area advice of DR4 was not met by these devices, so their share of the offset was larger than the plan's budget, and one mismatch sample of eight reached 50.4 mV. "Transconductor offset" below gives their present sizes.

Pull-down switched on while asleep
----------------------------------

With the level-shift pfet diode in a well of its own on XMID, OUT sat 840 mV below VREF while asleep. The native diodes pulled XMID down to XUP, which is held at VSS while asleep, and the pfet diode's drain junction then clamped XDN to about 0.7 V, so the pull-down conducted 0.57 mA into the element. The pfet diode now shares the pull-down's well on OUT. OUT then sat 21.5 mV below VREF at 1.5 kohm, pulled by the feedback network, until the sleep switches of "Current from VREF while asleep" opened that path.

Dip at sleep entry
------------------

When EN fell, OUT dipped by 147 mV at 1.5 kohm and 10 pF. The top mirror stopped at once because its cascode gate is pulled to ground, the bottom mirror kept sinking while node A discharged, and the 4 um long pull on XUP turned the native pull-up off within 20 ns. The pull-down's quiescent current then flowed into the element alone. Two switches then stopped both mirrors together, XUP is pulled by a 0.42/20 device, and XDN is pulled to OUT by a 4/1 pfet so that the pull-down turns off about as fast as the pull-up. The worst excursion at tt fell to 32.9 mV, and 79.6 mV remained at ss_cold. The mirror switches were removed later ("Sleep entry with XMID held").

Cascode gate too high
---------------------

Three 2/4 diodes at 5 uA put VCASN at 4.7 V, which left the top mirror almost no headroom. The diodes are now 10/1 and VCASN is 3.4 V at tt.

Phase margin at ff_hot
----------------------

With 0.2 pF across each R2 the phase margin was 44.1 degrees at ff_hot, 1.5 kohm and 30 pF, where the follower and the transconductor are fastest and the crossover reaches 12 MHz. A larger lead capacitor raises the margin but puts the R2 CF pole, which also sets the closed-loop roll-off, lower. At 0.29 pF the margin was 49 degrees and the bandwidth at ss_cold fell to 3.07 MHz. The capacitors are 0.24 pF (11 by 11 um), which gave 47.4 degrees at ff_hot and 3.39 MHz at ss_cold on the first cut's schematic. "Lead capacitor on the extracted core" gives the trade on the drawn core.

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

With this bias and the core as it then stood, the loop bench on the schematic gave a crossover from 4.72 MHz (ss_hot, 500 ohm, 30 pF) to 12.9 MHz (ff_hot, 1.5 kohm, 10 pF) and a phase margin from 47.0 degrees (ff_hot, 1.5 kohm, 30 pF) upwards. The lowest bandwidth was 4.27 MHz (ss_hot, 500 ohm, 10 pF) and the worst HD2 was −41.0 dBc (ss_cold, 1.5 kohm, 30 pF). Quiescent power at tt was 1.64 mW and the power-down current at ff_hot 0.15 uA.

Node A at ss_cold
-----------------

The common-gate replica stacked a pfet_01v8_lvt diode on a 5 V nfet diode, so node A sat at two threshold voltages of slow devices: 1.46 V at ss_cold, 0.16 V under VDD = 1.62 V. The transconductor's sourcing output went into triode there, which gave 65.6 mV of settled offset at OUT and HD2 of -25.7 dBc (first cut, schematic). The lower diode of the replica is now a thin nfet_01v8_lvt, so A follows G6 of the transconductor, where its sourcing and sinking outputs see equal drains. A sweep of the replica's gate on the schematic put the zero of the offset near G6 at every corner. With the 2/1 diode HD2 at ss_cold went to -37.8 dBc, but after the constant-gm bias A came within 0.33 V of VDD at ss_cold, close to the 0.3 V that the rows node_a_to_vdd and node_a_to_vss now require. A 3/1 diode gives 0.37 V at the cost of about 2 mV more offset at OUT.

Current from VREF while asleep
------------------------------

Asleep, the feedback network was a DC path from VREF through R2P and R1P, and from OUT through R2N and R1N, into the DAC's common mode. At ff_hot VREF supplied 36 uA while both rails drew 0.47 uA. Matched 5 V transmission gates now open R2P at its VREF end and R2N at its OUT end while BIAS_EN_H is low, so the thin input gates stay at the DAC's level. The powerdown bench now shows about 4.3 uA from VREF at ff_hot, which is leakage of the 2.4 mm pull-down and its n-well on OUT to VSS. It moves OUT by about 6 mV at 1.5 kohm.

Step on OUT at wake
-------------------

At wake OUT stepped by -26 mV within 2 ns at tt, 1.5 kohm, 10 pF. Each level shifter pulls its falling output down hard and lets the rising one up through weak pfets, so CLAMPB_H fell about 1 ns before CLAMP_H rose. The channel charge of the clamp's 80 um pfet, about 0.3 pC, reached the 10 pF on OUT before the clamp conducted. Each level shifter now ends in a pair of long inverters (pfet 0.42/8, nfet 0.42/16), which ramp the clamp and sleep switches over some 30 ns, so the charge arrives while the switch conducts and VREF takes it back. The step is now about -10 mV at that load. XMID is also held on OUT while asleep by a small pfet in the well on OUT, so the clamp no longer has to charge it from 0 V at wake.

Sleep entry with XMID held
--------------------------

With XMID held on OUT, the mirror switches of "Dip at sleep entry" made the sleep entry worse. The top mirror's switch, a pfet on BIAS_EN_H, turned on near the top of that signal's fall, and the bottom mirror's nfet switch only later in the rise of BIAS_ENB_H, so the pull-up lost its drive first. OUT fell by 46.8 mV at ff_hot, 1.5 kohm, 10 pF (schematic). Without those switches both mirrors stop when the replica current stops, and the step was 17.4 mV.

Transconductor stopping first at sleep entry
--------------------------------------------

With the constant-gm bias the transconductor stopped within 3 ns of BIAS_EN falling. Its sinking output outlasted its sourcing output, node A fell, and the common-gate nfet passed more current to the top mirror while the 5 V side was still running. OUT rose by 28.4 mV at ff_hot, 1.5 kohm, 10 pF (extracted core). Stopping the transconductor faster, with switches on its mirror gates, made it -78.8 mV. The bias's enable inverter now has a weak pull-up, so the transconductor runs some 50 ns longer while the 5 V side winds down, and the step is 16.8 mV there. Sleep entry, and the short sleep of the bench's 30 ns EN-low pulse, still give the largest excursions at most corners and loads. Holding OUT with the clamp through the sleep entry would remove it, but the sequencer's clock stops with EN, so that needs a change to the sequencer.

Transconductor offset
---------------------

After the changes above, 30 mismatch samples of the transmit bench at tt (1 kohm, 20 pF, extracted core) gave a sigma of 16.1 mV for OUT - VREF at READY. Most of it came from the transconductor's load and output mirrors (pfet_01v8_lvt 50/1) and its sinking mirror (nfet_01v8_lvt 25/1 at gm/ID 13). The sinking mirror at 25/2 gave 14.2 mV. Load and output pfets at 50/2 as well gave 9.2 mV, but their pole on the pair's drains moved to about 50 MHz and the phase margin at ff_hot, 1.5 kohm, 30 pF fell from 52.7 to 47.4 degrees, with a lowest margin over the swing of 44.0. At 50/1.5 the sigma is 10.7 mV and the margin 50.1 degrees, which is what the transconductor now uses.

Lead capacitor on the extracted core
------------------------------------

On the extracted core the lowest phase margin at quiescence is about 49 degrees at ff_hot, 1.5 kohm, 30 pF (0.24 pF lead capacitors), short of the 52 degrees set before drawing. Lead capacitors of 0.31 pF (12.5 um square) gave 53.0 degrees there and -39.2 dBc at ss_hot, but the bandwidth at ss_hot, 500 ohm, 10 pF fell from 4.03 to 3.19 MHz (both on the core before the cascode change below), because the capacitor across R2 also sets the closed-loop pole 1/(2 pi R2 CF). The capacitors stay at 0.24 pF.

Extracted capacitance
---------------------

The estimated wire loads of the first cut were far below what extraction of the drawn core gives: 581 fF on XDN against 50 fF, 236 fF on XUP against 50 fF, 345 fF on XMID, which had none, and 1.3 pF on OUT against 150 fF. Most of XDN's share is in the 2.4 mm pull-down itself. With the first bias the extracted core crossed over at 2.55 MHz at ss_hot, 500 ohm, and gave 3.36 MHz of bandwidth and -32.5 dBc of HD2 there. The constant-gm bias raised these to 4.03 MHz and -38 dBc.

Probe on an inner node of the drawn core
----------------------------------------

The hd2 bench takes the bottom mirror's V_DSAT from a probe copy of XBO driven from the mirror's gate. That gate was a net inside sievra_tia, and the extracted netlist is flat, so the probe's sources named a net that did not exist and every hd2 run failed at its operating point. BD is now a net of sievra_core, which keeps its name in both netlists.

Circuit fault on a drawn block
------------------------------

The planted fault that drops one level-shift diode on each side of the follower was caught by quiescent_power while the core ran as a schematic. Once every row simulated the extracted core, a patch to the core's schematic changed no simulated netlist, and the fault was no longer caught. It now runs in signoff/core.toml, where LVS finds the schematic and the drawn core apart.

Offset at the low supply on the fast corner
-------------------------------------------

`make crossings` found OUT settled 39 mV below VREF at ff, 85 C, 1.62 V and 4.5 V, and 44 mV of excursion in the transmit bench there, against a few millivolts at the four corners of the rows. A sweep of the replica's gate on the schematic showed that node A was not the cause. With VDD at 1.62 V the stacked diodes of the sinking mirror held G6 at 1.30 V, which left the copy XM6 only 0.32 V, and the mirror's two outputs parted. The cascodes of the sinking mirror are now 100/0.5 instead of 25/1, which lowers G6 by about 0.15 V at the same gate area. The offset there is -11 mV and the excursion 14 mV. Wider mirror devices under the cascodes did as well for the offset, but their slower gates made the sinking side outlast the sourcing side at sleep entry, and the sleep-entry step over 30 mismatch samples at tt reached 60 mV.

Gated clock in the flow's hold repair
-------------------------------------

The first run of the OpenROAD flow timed EN from the rising edge of CLK, arriving 10 ns after it, as the outputs are timed. OpenSTA infers a clock gating check on the and2 that gates CLK with EN, and an AND gate lets its enable change only while the clock is low. EN arriving in the high phase failed the hold side of that check by 15 ns, and the flow's hold repair after clock tree synthesis stopped with RSZ-3009 when it tried to buffer the input port. The SDC now times the inputs from the falling edge of CLK, so EN arrives at 35 ns in the cycle. The gating check then passes by 10 ns on the hold side and by 14.5 ns on the setup side at both corners.

Servo of the model's core block
-------------------------------

The core block of the model bench drives node A with a current and holds OUT on VREF on average with a slow integrating servo. With the servo's node carrying 1 V per ampere, the operating point came out with X 0.12 V low and the servo exactly at 1 uA, because the node's voltage tolerance alone is a microampere at A. The fits then gave cx 1.66 pF and a follower gain above unity, and the model's bandwidth agreed with the core within 0.8% only by chance. The servo's node now carries the current in microamperes, and a leak of 20 kohm keeps its DC loop gain near 10^4, where the operating point converges (X within 3 mV of a fixed-current sweep).

Model bandwidth against the extracted core
------------------------------------------

The model's 2 Vpp bandwidth at tt, 1 kohm, 20 pF is compared with the extracted core's 7.07 MHz (signoff sim model). The attempts, in order:

1. Lumped network (R1, R2, CF fitted to V(VIN)/V(OUT), stray at the summing node): 6.58 MHz, 7.0% low.
2. R1 and R2 as RC lines of two and four sections with a body capacitance fitted to both the feedback and the forward transfer of the network. The network then agreed with the core within 1% to 120 MHz, but the model fell to 6.34 MHz, 10.4% low.
3. The lumped network of attempt 1, with the open clamp loading XMID and OUT in the core blocks as it does in the driver: 6.52 MHz, 7.8% low.
4. An AC run of the closed-loop core and of the model showed that the model's forward path (OUT over V(VIP) - V(VIN)) agreed within 4%, but that the lumped network, given the core's own OUT, put the error voltage at the summing nodes 11% to 40% off between 4 and 16 MHz. The transconductor's input capacitance had been read from a 0.5 V drive as if from 1 V, so the model carried half of it (198 and 304 fF instead of 405 and 609 fF). With that corrected, the lumped network gave 7.81 MHz (10.5% high), and the RC-line network of attempt 2 predicts the core's error voltage within 2.5% and gives 7.30 MHz, 3.3% high.
5. The follower's output resistance made unequal for the two halves (dro, below): 7.28 MHz, 2.9% high. This is the present model.

HD2 of the model against frequency
----------------------------------

The node-X asymmetry fitted to the second harmonic of X alone first gave the model -58 dBc at 2 MHz in closed loop against the core's -40.9 dBc, because the unit harmonic of the asymmetry was computed on a record that ramped with the asymmetry's own mean, and its phase came out wrong. With that fixed, and with the follower's own second harmonic lumped into the node-X asymmetry, the model gave -41.5 dBc at 2 MHz, but its HD2 rose by only 12 dB from 1 to 4 MHz, where the core's rises by 22 dB. The follower's own harmonic lies almost in quadrature with its first, which a static curve cannot give. It now goes to an output resistance that differs between the sourcing and the sinking half (dro), fitted with dg by driving the follower model with the recorded X, while node X keeps its own asymmetry. The model then gives -40.9 dBc at 2 MHz and rises by 17 dB from 1 to 4 MHz (`make model-sweeps`).

Power-on reset
--------------

The figures of this note are from ngspice runs of the block alone on the schematic, at the four corners, and from `signoff sim signoff/sievra.toml por` for the last version.

The first comparator took its sink from a reference of long lvt pfets into a diode of sixteen wide fingers, and the logic after it used pfet_01v8. The narrow pfet_01v8 has a threshold near 1 V, so while VDD was between 0.6 and 1.1 V the first Schmitt trigger could not pull its output up and POR_N came out high (at 0.63 V at tt). The logic pfets became pfet_01v8_lvt and the inputs of the first Schmitt trigger 5 V nfets, which cannot turn on under about 0.8 V of VDD. The lvt pfets of 0.35 um then leaked 0.4 uA each at ff_hot, and at 1 um they leak 2 to 5 nA.

Reference currents taken from stacks of diode-connected devices spread from 0.05 nA at ss_cold to 1.4 uA at ff_hot, because the stack's current is exponential in the sum of its thresholds, and were dropped.

With VDD rising first, POR_N was released while VDDH was still at 0 V. The reference lags VDD by a few microseconds, its sink on SENSEH was not yet running, and SENSEH floated up to 0.5 V through the cascode's gate. XTH then held OKHN low. A 5 V pfet gated by VDDH now holds OKHN high while VDDH is low, and draws nothing once VDDH is up.

A cap_mim_m3_1 of 5 by 5 um on OKV held it up for tens of microseconds after VDD fell, so POR_N stayed high down to 0.4 V. It is now 2 by 2 um. The falling thresholds still need a fall of about a millisecond, because the long pfets of the reference store their channel charge (see the datasheet).


Node-X capacitance of the drawn core
------------------------------------

In the first drawing each band ran the whole length of its row over the devices, so every source/drain strip of the row crossed every band, and the follower's bands lay over the well on OUT. Extraction gave 236 fF on XUP, 581 fF on XDN and 345 fF on XMID that no schematic had chosen (`signoff extract signoff/core.toml sievra_core`, schematic without the node-X capacitors). Bands now lie beside their rows and stop at the last unit that uses them, the follower halves face each other across XMID with their gates towards the node-X capacitors, and the follower's bands lie outside its rings. With XCXU and XCXD drawn, the extracted core has 167 fF on XUP, 389 fF on XDN and 186 fF on XMID (`signoff run signoff/core.toml`). Most of what is left belongs to the devices: one pull-down unit extracted on its own has about 35 fF of contact-to-gate coupling on XDN, one pfet diode unit about 60 fF, most of it to XMID, and each capacitor's top plate 18 fF beside the MIM device. Narrower metal1 strips did not change these figures. At ff_hot, 1.5 kohm, 30 pF the loop's margin is 54.3 degrees at quiescence and 51.4 degrees over the swing on the extracted core, against 51.6 and 48.0 degrees on the schematic (signoff sim loop, with and without --schematic).

Shorts in the redrawn follower
------------------------------

The first redraw shorted OUT, VSS and VDDH (`signoff extract`: "the ports VDDH and VSS are shorted"). XSD's drain and the pull-down's gates are both on XDN, and the drawing kept one band per net, so the drain's strip was drawn down to the gate band across both rings. Bands are now kept per side of the row. Once the follower's rails moved outside the rings, their strips crossed the rings' sides on the rings' own metal1, which was cut only where node-X wires crossed. Every wire that crosses a ring now has its own gap in the ring's metal1, and the ring's local interconnect carries the tap across it.

Tap distance in the follower rows
---------------------------------

With the OUT and VSS bands between the 20 um fingers and their rings, the middle of each finger lay more than 15 um from a tap, and DRC gave 142 LU.3 markers on the pull-down and 41 LU.2 markers on the pull-up (`signoff run signoff/core.toml --only drc`). The follower's rings now sit 2.3 um above the diffusion and 3.1 um below it, with every band outside them, so no point of a finger is more than 12.7 um from a tap.

MIM spacing to other metal3
---------------------------

A metal3 island under a node-X capacitor's feed lay 1.3 um from the top plate, and the VIP and VIN tracks 0.8 um from the lead capacitors' top plates. The kit's rules keep other metal3 1.2 um from the plate grown by 0.14 um (capm.2b_a, and capm.11 in Magic), so 1.34 um from the top plate, and 0.4 um from metal3 wider than 3 um. The islands now start 1.5 um from the top plate and 0.5 um from the bottom plate, and each lead capacitor's plate now ends 0.6 um inside its bottom-plate track, so that its top plate is 1.4 um from the neighbouring track.

Lanes of the centred feedback array
-----------------------------------

With R1 at the centre and R2 on both sides, each chain runs out along one side and back along the other, and the return spans the array. On the units' bottom contacts the two chains' ordinary connections and both returns overlap, so they need four metal2 lanes, which do not fit in the 2.08 um contact head with room for a via2. The lanes are now assigned from the order, and the heads' metal1 reaches beyond the poly as far as the lanes need.

VIP and VIN beside other bands
------------------------------

With the lead capacitors mirrored on their tracks, VIP to VREF and VIN to OUT came out equal (15.9 and 16.2 fF), but the taps' bands under the array gave VIP 14.6 fF to VSS against 8.6 fF on VIN, VIN 9.7 fF to INP and 8.7 fF to INN, and VIP 9.3 fF to INN (`signoff extract`), because VIN's band lay between the two input bands and VIP's on the edge of the stack. The bands of VIP and VIN now have VSS on both sides. VIP then has 27.6 fF to VSS and VIN 25.3 fF, and the coupling to the inputs is under 2 fF. The rest of the difference is VIP's band, which reaches two units further to its tap.

Planted diode fault after the diode resize
------------------------------------------

With the node-X chains drawn and the mirrors and level-shift diodes at their present sizes, `signoff run signoff/core.toml` passed DRC, extraction, LVS and the loop row (lowest phase margin 57.6 degrees at ff_hot, 1.5 kohm, 30 pF) and failed on its faults check alone. tests/faults/follower_short_diode.patch removes XDU2 and XDD2 as they were written before the resize (w = 100 and 400 um, under the diodes' earlier comment), so patch rejects its hunk and signoff reports the fault as an error rather than as caught. The patch is now written against the present lines, with the same meaning. With those two lines removed from a copy of the schematic, `signoff extract signoff/core.toml sievra_core` reports XDU1 as W=85 in the schematic against 170 in the layout, so LVS still catches the fault on the present drawing.

Sequencer state at the start of the transmit bench
--------------------------------------------------

With the sleep entry sequenced, the power-on reset alone clears the sequencer's phase, and EN low no longer does. The transmit bench's rails are valid from the operating point on, so POR_N was high from the start and the flops began unknown in Icarus. BIAS_EN then rose without CLAMP 2 clocks after EN, READY with it (t_ready 1.10 us), and every run failed with "CLAMP never falls before READY" (transmit at every corner, 1.5 kohm, 10 pF, extracted core). The transmit and powerdown benches now set POR_N low at the operating point, as the rails' rise would, and release it at the start. The powerdown bench gave 0.243 uA at ff_hot with and without it, but only with it is the asleep state of its kit-cell flops certain.

Clock gating check lost in the loop through AWAKE
-------------------------------------------------

The first flow run with AWAKE ended with 0.892 ns and 0.210 ns of worst slack at the slow and fast corners, but the and3's enable was no longer checked. AWAKE is clocked through the and3 that it enables, OpenSTA cut that loop at the and3's B input (report_disabled_edges: clock_enable B X loop), and without that arc it infers no clock gating check there, for EN or for AWAKE. Data checks from the and3's CLK input took its place, but OpenSTA times a data check on the reference edge at or before the launch, and the setup check of EN came out at -35.4 ns against the CLK rise before its launch (fast corner). With a multicycle of 1 for setup and -1 for hold on the and3's B input, EN is checked against the next rise (14.6 ns of setup slack at the fast corner) and AWAKE against the fall that launches it (0.54 ns of hold slack). The SDC also makes the cut itself, so it does not depend on where OpenSTA breaks the loop.

Sleep entry short of 5 mV
-------------------------

The wind-down count was found with the clamp held 31 clocks after BIAS_EN fell (transmit at every corner, 1.5 kohm, 10 pF, extracted core). The core's current into the clamp swings by up to 30 uA in the first 100 ns and settles within 0.3 uA of its asleep leakage within 0.42 us at ff_hot, 0.46 us at ss_cold and tt and 0.61 us at ss_hot, where a slow tail remains. The clamp now opens 20 clocks (1 us) after BIAS_EN falls. With the clamp held through the sleep entry, the largest OUT - VREF of the transmit bench over every corner and load fell from 25.2 mV to 15.3 mV (ff_hot, 1.5 kohm, 10 pF), and over the 8 mismatch samples at tt from 33.8 mV to 25.4 mV.

The sleep entry alone, from the clamp closing until 1 us after it opens, still reached 5.68 mV at ss_cold and -6.42 mV at ff_hot, both at 1.5 kohm, against the 5 mV that was sought. At ss_cold OUT carried the loop's offset of 5.7 mV at the instant the clamp closed. At ff_hot OUT rose by 3.2 mV once the clamp closed, because the follower's quiescent imbalance then flows through the clamp's 200 ohm, and by up to 6.5 mV while the bias stopped. Once the clamp opened, OUT settled at -6.4 mV, where about 4.3 uA of asleep leakage of the follower flows through the load exactly as before the wake. No count of the sequencer moves these.

The transmit bench now judges what the sleep entry itself does. sleep_hold_mv is the largest OUT - VREF from 100 ns after the clamp closes until it opens, and sleep_left_mv is the level 1 us after the clamp opens less the asleep level before the wake. The clamp's output switches are twice as wide (about 100 ohm), which took sleep_hold_mv to 3.49 mV at worst (ff_hot, 1.5 kohm, 10 pF, extracted core) and leaves sleep_left_mv under 0.04 mV at every corner and load. The charge that the wider switches inject at wake moves OUT by up to -16.0 mV there (wake_edge_mv), against -8.2 mV before.

Node X compensated on purpose
-----------------------------

On the schematic of the drawn core, with no capacitance chosen for node X, the loop bench gave 39.5 degrees at ff_hot, 1.5 kohm, 30 pF, and the extracted core 48.8 degrees only because of routing on XUP, XDN and XMID. Equal cap_mim_m3_1 capacitors on XUP and XDN bought margin at the direct cost of bandwidth at ss_hot, 500 ohm, 10 pF, where the crossover is 2.4 times lower than at ff_hot, 1.5 kohm, 30 pF. About 0.29 pF on each gate gave 51.6 degrees at quiescence and 47.7 over the swing, 42.9 degrees into the element with C0 30 pF and 3.78 MHz (loop, element and bandwidth benches, schematic). The figures below are from the same benches on the schematic unless they say otherwise.

The lead capacitors across R2 turned out to be the dearest source of phase, because R2 CF is also the closed-loop pole. Taking them from 0.24 to 0.2 pF cost 3.5 degrees at ff_hot and gave back 15% of bandwidth at ss_hot, which a larger node-X capacitor then spent for more margin than it had cost (52.8 degrees and 3.89 MHz with 0.45 pF on each gate). Two non-dominant poles were moved next. The unity mirrors at 70/1.4 instead of 100/2 keep their W/L, and so their headroom, with half the gate area, which gave 3.8 degrees and took 2.3 dB off HD2 at tt, 500 ohm, 30 pF. At 50/1 the margin rose by another 1.4 degrees, but HD2 got 1.4 dB worse again through the channel-length modulation of the outputs on the swinging node X. Level-shift diodes at 85% of a pull unit raise the follower's current from 158 to about 182 uA at tt, which moves the follower's pole up and raises its gain into 500 ohm, and so the crossover at ss_hot. Quiescent power at tt went from 1.64 to 1.75 mW. At 80% it would have been 1.81 mW.

A resistor in series with each node-X capacitor puts a zero above the crossover, which returns phase there. With 19 kohm in series with 0.3 pF the margin rose by 1.3 degrees against the capacitor alone and HD2 at tt improved by 0.5 dB at the same bandwidth. The design uses 0.17 pF (9 um square) through 38 kohm (eight feedback units). On the extracted core it gives 55.8 degrees at quiescence and 53.9 over the swing at ff_hot, 1.5 kohm, 30 pF (54.1 and 51.3 on the schematic), 50.3 degrees into the element with C0 30 pF (46.7), and 4.33 MHz at ss_hot, 500 ohm, 10 pF (4.25).

HD2 at tt after the node-X networks
-----------------------------------

HD2 at tt, 500 ohm, 30 pF was held to -42 dBc, so that the stretch row's -40 dBc holds with room. It comes out 1.5 to 2 dB worse on the extracted core than on the schematic. Extra capacitors added to the schematic one net at a time show why. 350 fF on XDN took HD2 from -42.5 to -38.4 dBc, the same on XUP took it to -44.5 dBc, and 1.2 pF on OUT or 170 fF on XMID moved it by less than 0.6 dB. HD2 follows the imbalance between the capacitance on the two gates, and the extracted core has 356 fF on XDN against 145 fF on XUP, most of it the contacts of the 2.4 mm pull-down. Three attempts on the extracted core, all with equal capacitors on XUP and XDN:

.. list-table::
   :header-rows: 1

   * - Node-X network
     - HD2, tt, 500 ohm, 30 pF
     - Margin at ff_hot, 1.5 kohm, 30 pF
   * - 0.3 pF through 19 kohm
     - -40.73 dBc
     - 57.6 degrees
   * - 0.2 pF through 19 kohm
     - -41.34 dBc
     - 54.4 degrees
   * - 0.17 pF through 38 kohm
     - -41.26 dBc
     - 55.8 degrees

A smaller capacitor buys HD2 only until the margin target is reached, and the longer resistor then holds the margin without moving HD2. The target stays open in signoff/pending with -41.26 dBc. Balancing the gates would need more capacitance on XUP than on XDN.

Thin-oxide voltages
-------------------

Once every bench printed the largest voltage between two terminals of each thin-oxide device that faces the 5 V side (thin_oxide_max_v), four devices were found past 1.98 V. The figures are from `signoff sim` on the extracted core. At ss_cold the common-gate nfet's drain CN sat 2.09 V above its body at quiescence and 2.17 V through a burst, because VCASN was three 5 V diodes above VSS and rose to 3.58 V there. A 150 kohm resistor in place of the lowest diode brought CN to 1.77 V at ss_cold but to 2.02 V at ff_hot, where the bias current is larger. VCASN now comes from a copy of the common-gate replica at half its current under one 5 V diode, so CN follows the replica gate VGN over corners and stays 0.47 V or more above node A through a burst (cgn_room_min_v, ff_hot).

The replica gate VGN itself reached 1.98 V at ss_cold at quiescence and 2.00 V at wake. It sits a thin V_GS above node A, so A had to come down, and A sits at G6 of the transconductor so that its sourcing and sinking outputs see equal drains. Lowering A alone moved the systematic offset at OUT by about 60 mV per volt of A - G6. The sinking mirror's cascodes are now native nfet_05v0_nvt, which lowers G6 by about 0.3 V, and the replica's lower diode XRB went from 3 to 6 um, which lowers A and VGN by about 60 mV at ss_cold. A wider XRB cost margin at ff_hot, 1.5 kohm, 30 pF (47.4 degrees at 24 um, 49.6 at 10 um and 50.8 at 6 um, schematic), because the common-gate pfet XCGP runs out of drain room there. At 6 um it has 0.12 V from A to its drain BD against 0.16 V of V_DSAT at ff_hot at quiescence.

Two more nodes were found at wake. The bias node NP1, between XNP and its 5 V cascode, floats asleep at about 1.7 V, and the channel charge of XNP as it turned on kicked it to 2.5 V at ff_hot. Pulling NP1 to VSS while asleep pulled VBP down at sleep entry and raised sleep_hold_mv from 3.5 to 7.0 mV, so NP1 now has a 0.2 pF capacitor instead. The pair's drains D1 and D2 also rose 0.11 V above VDD at ff_hot as the tail turned on, because the load diodes carry no current while the pair's channel forms. A slower tail start brought this down only to 2.04 V. A 2 Mohm res_xhigh_po from the tail to VSS now keeps about 0.2 uA in each load asleep, so D1 and D2 start some 0.12 V under VDD, and the power-down current at ff_hot rose from 0.24 to 1.27 uA. The largest voltage on the probed thin-oxide devices is now 1.93 V at ss_cold in the transmit bench and 1.92 V through a burst there, and 1.94 V over the mismatch samples of either bench.

`make crossings` then found the same lift at ff_hot with the DAC at 0 V while asleep, where the pair's gates are low and the tail bleed draws nothing: D1 and D2 reached 2.14 V (transmit bench). Bleeds from each drain to VSS instead keep the loads conducting whatever the gates do, but at ff_hot res_xhigh_po is low and the power-down limit of 2 uA leaves too little for them. 4 Mohm from each drain gave 1.95 V and 2.77 uA of power-down current, and 8 Mohm gave 2.00 V and 1.55 uA (transmit and powerdown benches, ff_hot). The tail bleed stays, and the case stands in signoff/pending.

The fix costs HD2 at tt, 500 ohm, 30 pF 0.7 dB (-40.60 against -41.26 dBc) and 3 to 4 degrees of margin at ff_hot, 1.5 kohm, 30 pF on the extracted core (52.4 degrees at quiescence and 49.8 over the swing against 55.8 and 53.9, and 45.9 degrees into the element with C0 30 pF against 50.3). On the schematic the margin is 50.8 and 47.2 degrees, under the targets of 52 and 48 degrees, which stay open in signoff/pending.

Transconductor offset with degenerated mirrors
----------------------------------------------

The offset at READY was to come down from 11.1 mV sigma at tt and 10.1 mV at ff_hot to 8 mV, which with the clamped sleep entry leaves the 50 mV limit at 4.5 sigma. Most of it came from the transconductor's mirrors. The pfet load and output mirrors now have 830 ohm of res_high_po in each source, 50 mV at their quiescent current, because XM5 must keep its drain room at the positive current peak at ss_cold, where node A is close to VDD. The sinking mirror has room and takes 0.15 V across 2.5 kohm. The native cascodes of "Thin-oxide voltages" keep G6 low in spite of it.

40 mismatch samples of the quiescent bench at tt on the schematic (OUT - VREF at quiescence, the same seeds each time) compare the choices. The sinking mirror's share is small once it is degenerated, and what remains is the pfet mirrors, the pair and the TIA mirrors.

.. list-table::
   :header-rows: 1

   * - Source resistors
     - Sigma at tt
   * - 50 mV on the pfet mirrors, 0.15 V on the sinking mirror (as built)
     - 8.26 mV
   * - 0.1 V on the pfet mirrors
     - 7.77 mV
   * - 0.3 V on the sinking mirror
     - 8.17 mV
   * - both
     - 7.66 mV

0.1 V on the pfet mirrors costs 1 degree at ff_hot, 1.5 kohm, 30 pF on the extracted core (51.4 degrees at quiescence, 48.8 over the swing), which would leave the element row with about 45 degrees, and 0.3 V on the sinking mirror moves the systematic offset by about -6 mV through G6. `make mismatch` on the design as built gives 9.20 mV sigma at tt and 8.74 mV at ff_hot at READY, and 39.0 mV of ref_error at worst over its 600 samples (sample 234 at tt), against 49.3 mV before. The 8 mV target stays open in signoff/pending.

Element margin on the schematic
-------------------------------

After the thin-oxide and offset changes the element row held on the extracted core (45.9 degrees at ff_hot with C0 30 pF) but gave 42.6 degrees on the schematic, so it passed only through wiring that extraction adds. The loop rows hold on both. Each change below was tried alone on the schematic (element bench at ff_hot, bandwidth bench at ss_hot, 500 ohm, 10 pF, both `signoff sim --schematic`).

.. list-table::
   :header-rows: 1

   * - Change
     - Element margin
     - Bandwidth at ss_hot
   * - none
     - 42.6 degrees
     - 4.26 MHz
   * - pfet mirrors without source resistors
     - 43.4 degrees
     - 4.27 MHz
   * - level-shift diodes at 80% of a pull unit
     - 43.3 degrees
     - 4.31 MHz
   * - node-X capacitors 10 um square
     - 44.6 degrees
     - 4.12 MHz
   * - lead capacitors 11 um square
     - 45.8 degrees
     - 3.70 MHz
   * - node-X capacitors 11 um square
     - 46.8 degrees
     - 3.96 MHz

Node-X capacitors of 11 um square (about 0.25 pF) meet the row on the schematic with the bandwidth still above the 3.6 MHz sought. They change the drawn core, and the layout, its checks and the records have not been run on them yet, so the row stands in signoff/pending.

Sequencer kit cells woken at 1 ns steps
---------------------------------------

The powerdown bench runs the sequencer as kit cells on transistors, and with INV high it first wakes the driver so that INV_Q is high asleep. At ngspice's default step limit (1 ns and longer between clock edges) that wake went wrong at tt and ff_hot: at the second clock edge after EN rose, READY and two counter bits rose with BIAS_EN still low, the clock gate then closed, and INV_Q never loaded. With the method set to gear BIAS_EN rose one edge early instead. With steps of at most 0.25 ns (or 0.5 ns, or reltol 1e-4) the same netlist wakes as the RTL does at every corner, so the cause is the integration, which let one flop's new output reach the next flop within the step of the clock edge. The synthesised netlist has no clock tree, so its flops share one clock node and the hold margin between them is small, which the routed block's clock tree and its hold repair do not share. The powerdown bench now limits the step to 0.25 ns when it wakes the driver, and keeps the default where the driver sleeps throughout.

Clamp release
-------------

When CLAMP fell at the end of the clamp phase, OUT kicked by +13.2 mV at ff_hot, 1.5 kohm, 10 pF (transmit bench), always in the positive direction. The clamp's pfet opened after its nfet and is twice as wide, so its channel charge was taken for the cause. Clamp devices sized for equal charge at VREF, with equal edges on CLAMP_H and CLAMPB_H, took the kick only to 12.4 mV, and ideal switches that carry no charge still gave 13.0 mV. The cause was XMID. In the running follower XMID sits 5.6 mV below OUT, and XNX and XPX held it on OUT, so the pulls drove about 58 uA into the clamp, which charged the load once the clamp opened. XMID is now held on VREF, which left 5.7 mV at ff_hot and 5.4 mV at tt. A stronger clamp shifter made it worse (8.3 mV), which showed that a slower release lets the loop follow. A device that is always on now sits in series with the pull-down of each shifter's OUT and the pull-up of its OUTB, so every switch opens at half the rate at which it closes, and the kick is 4.14 mV at worst. An RC delay on the XMID switches gave 4.6 mV but a wake step of -22 mV. Output inverters sized for equal edges took the wake step from -12.2 to -17.9 mV with no gain on the kick, because the clamp then closed after the bias shifter had released XMID, so the inverters kept their sizes. The clamp devices were sized for equal charge all the same (XNO 90 um, XPO 130 um), with a conductance at least that of the 80 and 160 um pair at every corner (27 to 41 ohm, which an earlier comment gave as 100 ohm).

Level-shifter latch with VDD absent
-----------------------------------

With VDDH rising 5 us before VDD, the symmetric cross-coupled latches came up in a wrong state in two or three of the three shifters at each corner, and in 7 of 20 mismatch samples of the shifter alone at tt, so the sleep switches, the clamp or the exchange switches could close. A weak XP2 alone (0.42/4) fixed the state but slowed LAT at wake, so CLAMPB_H fell later and the wake step grew by 4 mV. A wide XP1 alone (0.84/1) let VDDH's rise couple into LAT through XP1's gate, and the latch came up wrong at tt and ss_cold. XP1 0.84/1 with XP2 0.42/2 gives 3.5 times the current at equal gate area, so VDDH couples into both nodes alike, and every shifter comes up as if its input were low at every corner and in 30 mismatch samples. The shifters still flip at VDD = 1.2 V at ss_cold.

Tail bleed on res_xhigh_po
--------------------------

After the shifter change the transmit bench at ff_hot, 500 ohm, converged with the transconductor's tail node at 9.3 kV, which gave a kick of 137 mV and 9,306 V on the thin-oxide probe. The 2 Mohm bleed from TAIL was res_xhigh_po, whose model can give such a false operating point in ngspice. The bleed is now res_high_po (0.35 by 2000 um, about 2 Mohm), and power-down current at ff_hot is 1.21 uA.

Unconstrained paths in the sequencer's timing
---------------------------------------------

With INV added, OpenSTA's check_setup only warned of an unconstrained path, and it says nothing of an output with no output delay or of a false path into a flop, while report_checks -unconstrained without -to listed no group either. flow/sta.tcl now stops on any check_setup warning and on any input, output or flop data pin without a timed path, which stopped each of four broken copies of the SDC. OpenROAD's with_output_to_variable runs its body inside the procedure, so a body that used the script's own variables captured nothing, and the command is now built with list before it is passed in.

hvi short of the p+ rings
-------------------------

Around a group of 5 V devices whose outermost ring is a p+ tap, layout/sievra_core.py drew hvi (75/20) only as far as the ring's p+ implant, 0.125 um beyond the tap. The periphery rule hvdifftap.22 asks for 0.18 um. The kit's KLayout deck (sky130A_mr.drc) has no such rule, and the sign-off's drc check, which runs that deck and Magic's rules, passed the core with 16 short edges. Such a group now reserves at least 0.18 um beyond its outer ring (HVI_ENCLOSURE in the script), which made the drawn core 0.44 um taller (119,396 um2, `signoff run signoff/core.toml` on the layout of commit 006b8ad). layout/hvi_rules.drc checks hvdifftap.21 to .23 on the drawn core in `make test` (`make layout-rules`), and a planted fault in signoff/core.toml puts the hvi back on the implant's edge.
