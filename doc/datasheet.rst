Sievra datasheet
================

Sievra is the linear transmit driver of one channel of a wearable ultrasound patch, on SKY130. It amplifies a 0.2 Vpp differential DAC waveform by 10 into a piezoelectric element (1 kohm parallel to 20 pF, each varied by 50%) that returns to VREF at half the 5 V rail. A 2 Vpp, 2 MHz Gaussian burst leaves it with HD2 of -40.6 dBc at tt and -38.5 dBc at worst. Between frames it sleeps with its output high-impedance, drawing 1.21 uA at ff_hot, and it wakes to a settled, ready output in 2.13 us. Enabled and quiescent it takes 1.70 mW from both rails. An input INV sends the next frame inverted, and the difference of a straight and an inverted frame carries its second harmonic -72.1 dBc under its fundamental at worst. These figures are from `make signoff` as CI ran it on a clean clone of commit 006b8ad on 2026-12-24, which every figure below names as `make signoff` unless it says otherwise.

The amplifier is a class-B transimpedance stage closed by an on-chip resistor network at a gain of 10. A 1.8 V transconductor converts the error voltage into a push-pull current at node A. Thin-oxide common-gate devices take that current, a 5 V cascode shields them, and unity mirrors rebuild each half-wave at the high-impedance node X, where the node capacitance integrates it. A complementary source follower, biased near threshold, copies X onto the element. Four 5 V switches ahead of the input resistors exchange INP and INN for an inverted frame. A SystemVerilog sequencer wakes the bias, holds a clamp, loads the frame's polarity from INV, releases the clamp after a count and raises READY. When EN falls it closes the clamp before the bias stops and opens it once the core has wound down. A power-on reset holds the sequencer until both rails are valid.

::

             R1                       R2, CF
   INP ------/\/\---+---------------/\/\/\-+-------------------------- VREF
                    |                       (clamp: OUT to VREF, X to OUT)
                 +--+--+   A   +------+  5 V  +---------+  X  +----------+
                 | gm  |------>| CG   |------>| unity   |---->| follower |---+--- OUT
                 +--+--+ 1.8 V | pair |cascode| mirrors |     +----------+   |
                    |          +------+       +---------+                    |
   INN ------/\/\---+---------------/\/\/\------------------------------------+
             R1                       R2, CF

   INP, INN --> exchange switches (INV_Q) --> R1
   EN, CLK, INV, POR_N --> sequencer --> BIAS_EN, CLAMP, INV_Q --> level shifters --> bias, clamp, exchange;  READY
   VDD, VDDH --> power-on reset --> POR_N

Every figure in this datasheet names the run that made it and the netlist it ran on. In the sign-off runs sievra_core (transimpedance stage, follower and feedback network) is simulated as extracted from its layout, with capacitance, and the other blocks as schematics with estimated wire loads. Figures marked as model come from the Verilog-A model of the driver.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - transconductor, bias, sequencer, level-shifter inputs
   * - VDDH
     - supply
     - 4.5 to 5.5 V
     - common-gate stage, mirrors, follower, clamp, level-shifter outputs
   * - VSS
     - ground
     - 0 V
     - one ground for both rails
   * - INP, INN
     - input
     - VDD/2 common mode
     - 0.2 Vpp differential from the DAC, each side through 500 ohm
   * - VREF
     - input
     - VDDH/2
     - the element's return, reference of the feedback network and the clamp
   * - OUT
     - output
     - VDDH
     - drives the element, 1 kohm parallel to 20 pF, each varied by 50%
   * - EN
     - input
     - VDD logic
     - high to wake, asynchronous, may be high while the rails rise
   * - CLK
     - input
     - VDD logic
     - 20 MHz clock, free-running
   * - INV
     - input
     - VDD logic
     - high to send the next transmission inverted, sampled when the wake starts
   * - READY
     - output
     - VDD logic
     - high once OUT has settled and the driver may transmit

The transfer is OUT - VREF = 10 (INP - INN), with the 500 ohm DAC source counted in R1.

Conditions of use
-----------------

EN may be tied high, or be high while the rails rise, because a power-on reset holds the sequencer until both rails are valid (see Power-on reset). EN may fall only after a burst has ended, with the DAC held at its common mode VDD/2. INV must be stable from EN rising until CLAMP rises, 2 to 3 clocks later (see Inverted-burst mode). While the driver sleeps, switches open the feedback network at its VREF and OUT ends, so the DAC's level does not reach OUT. The record of `make crossings` includes the asleep window with the DAC at 0 V.

Wake-up sequence
----------------

EN is synchronised by two flops, and BIAS_EN and CLAMP then rise together. While CLAMP is high, OUT and XMID are held on VREF through 5 V transmission gates. The level shifters close every switch over some 30 ns and open it over some 60 ns, so the switches' channel charge returns through the switch itself and the loop follows the clamp's release. On the same clock edge the sequencer loads INV_Q from INV (see Inverted-burst mode). After 24 clocks CLAMP falls and the loop takes over, and after 16 more READY rises. The clamp's release moves OUT by at most 4.14 mV from its level at READY (row release_kick, transmit bench, ff_hot, 1.5 kohm, 10 pF; 0.88 to 4.14 mV over the corners and loads). Over the 8 mismatch samples at tt, 1 kohm and 20 pF it reaches 5.08 mV (sample 5), which the row, judged on the nominal netlist, does not cover. POR_N low clears every flop at once, and the wake then starts from its release, with the same count.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after the last EN rise, or the release of POR_N
   * - BIAS_EN and CLAMP rise, INV_Q loaded
     - 2 to 3 clocks, the synchroniser
   * - CLAMP falls
     - 24 clocks later
   * - READY rises
     - 16 clocks later, 2.13 us in the transmit bench at every corner

Sleep entry
-----------

EN low clears READY at once. Once the synchroniser has passed EN low on, CLAMP rises while the loop still holds OUT, and BIAS_EN falls 4 clocks later, so the clamp holds OUT on VREF through 27 to 41 ohm while the bias and the core wind down. CLAMP falls 20 clocks after BIAS_EN, and the driver then sleeps with OUT high-impedance. The sequencer stops its own clock on the falling clock edge after CLAMP falls.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after EN falls
   * - READY falls
     - at once
   * - CLAMP rises
     - 2 to 3 clocks, the synchroniser
   * - BIAS_EN falls
     - 4 clocks later
   * - CLAMP falls, asleep
     - 20 clocks later, 1.2 us after CLAMP rose

EN high again at any point of the sleep entry restarts the wake from its clamp phase. CLAMP stays high, BIAS_EN rises again if it has fallen, and the whole counts of 24 and 16 clocks follow before READY. An EN-low pulse that no clock edge samples is absorbed. If READY was high, the pulse clears it and the next clock edge sets it again. The bias starts again from its part-discharged state in the same time as from sleep (startup bench, BIAS_EN low for 50 ns, 200 ns and 1 us: within 1% after 0.47 us at worst, ss_hot).

The wind-down count comes from the transmit bench with the clamp held 31 clocks after BIAS_EN fell, at 1.5 kohm and 10 pF at every corner. The current that the core drives into the clamp then settles within 0.3 uA of its asleep leakage within 0.61 us (ss_hot), and 20 clocks leave 1.6 times that. The table gives, at the worst of the four loads of each corner, the largest OUT - VREF from CLAMP rising until 1 us after it falls, the largest while the clamp holds (sleep_hold_mv), what the sleep entry leaves once the clamp has opened, judged against the asleep level before the wake (sleep_left_mv), and that asleep level. The figures are from `make signoff` (transmit bench, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep entry
     - Held by the clamp
     - Left after it
     - Asleep level
   * - tt
     - 3.47 mV
     - 2.48 mV
     - 0.013 mV
     - -2.6 mV
   * - ss_cold
     - 6.22 mV
     - 2.05 mV
     - 0.005 mV
     - -0.8 mV
   * - ss_hot
     - -2.78 mV
     - 2.09 mV
     - 0.010 mV
     - -2.9 mV
   * - ff_hot
     - -6.17 mV
     - 3.08 mV
     - 0.024 mV
     - -6.4 mV

The largest figure has three parts. At ss_cold OUT carries the loop's offset when the clamp closes. While the clamp holds OUT, the core's current as the bias stops gives up to 3.08 mV through the clamp at ff_hot, 1.5 kohm and 10 pF, within the 5 mV of the row sleep_entry_hold. Once the clamp opens, OUT settles at the level that the asleep leakage of the follower gives across the load, -6.4 mV at ff_hot and 1.5 kohm, as it does before the wake, so the sleep entry itself leaves at most 0.024 mV (row sleep_entry_left). Over the 8 mismatch samples at tt (1 kohm, 20 pF) the largest OUT - VREF, asleep, waking and through the sleep entry, is 25.5 mV (sample 7), most of it the sample's offset at READY (22.4 mV).

Sequencer implementation
------------------------

`make flow` (flow/run.sh) takes rtl/sequencer.sv through the stock OpenROAD-flow-scripts flow on sky130hd, from Yosys synthesis to the routed GDS, and checks the GDS with the platform's KLayout DRC deck. The three kit cells of the RTL (clock_hold, clock_enable and clock_gate) are kept as instantiated, the clock tree is built behind the clock gate, and setup and hold are repaired at a slow corner (ss_100C_1v60) and a fast corner (ff_n40C_1v95) with 0.2 ns of hold margin. The SDC, flow/sequencer.sdc, defines a 50 ns clock on CLK with 0.25 ns of setup and 0.1 ns of hold uncertainty, derates every delay by 5% (0.95 early, 1.05 late), and leaves a fifth of the period outside the block on every input and output.

The clock reaches the flops through a kit and3 (clock_enable), enabled by POR_N and by EN or AWAKE (a kit or2, clock_hold), and a kit clock gate (clock_gate) that closes at READY. AWAKE is a flop on the falling edge of the gated clock. It is set while the synchronised EN, BIAS_EN or CLAMP is high, so the clock runs through the sleep entry, and it changes only while CLK is low. Asleep, EN and AWAKE are low and only the and3's CLK input toggles. No flop is clocked while the driver sleeps or transmits. With the clock running the whole driver draws 1.21 uA asleep at ff_hot, 1.19 uA of it from VDD (powerdown bench, sequencer as kit cells on transistors). POR_N alone clears AWAKE, BIAS_EN, CLAMP, INV_Q and the counter. EN low clears READY, and the synchroniser is held cleared only while its clock is stopped.

Because EN and AWAKE gate CLK in the and3, the SDC times the inputs from the falling edge of CLK, as if EN changed while CLK is low. In use EN stays asynchronous. A rise while the driver sleeps and CLK is high gives one runt edge, on which only the synchroniser's first flop sees a changing input. AWAKE is set a half clock before BIAS_EN and CLAMP rise, so EN cannot cut the clock on an edge that changes them. Because AWAKE is clocked through the and3 that it enables, the timing graph holds a loop. The SDC cuts the loop at the and3's enable input and times that input with two data checks against CLK at the and3, which take the place of the clock gating check that OpenSTA infers for a plain gate.

The final database is then timed once for each corner in its own OpenSTA session (flow/sta.tcl), with parasitics extracted by OpenRCX from the kit's maximum RC rules at the slow corner and its minimum RC rules at the fast one, the same SDC and derate, and propagated clocks. The session stops unless every flop is clocked from CLK through the and3 and the clock gate, and on any input, output or flop data pin without a timed path. The bench flow of signoff/sievra.toml runs the script, and measure/flow.py reads its three figures from the flow's reports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Worst check
   * - Routing and DRC violations
     - 0
     - 0
     - detailed routing and KLayout DRC of the final GDS
   * - Worst slack, slow corner
     - at least 0 ns
     - 0.883 ns
     - hold
   * - Worst slack, fast corner
     - at least 0 ns
     - 0.205 ns
     - hold

The worst hold slack at both corners is on INV_Q's flop, whose data input returns its own output while the load is not enabled. The worst setup slack is 14.2 ns at the slow corner, on the data check of EN at the and3, and 14.6 ns at the fast one, on the gating check of POR_N at the and3, with EN's data check at 14.6 ns as well. These figures are from the flow run of `make signoff` (flow/sta.tcl's reports sta_slow.rpt and sta_fast.rpt), which took about a minute and a half on two cores.

Power-on reset
--------------

sievra_por holds the sequencer's flops in reset (POR_N low) while VDD or VDDH is under its threshold. With EN high while the rails rise, BIAS_EN, CLAMP and READY stay low until POR_N is released, and the wake of the table above follows. The thresholds below are from `signoff sim signoff/sievra.toml por` on the schematic at the four corners, with one rail ramped in 100 us while the other is valid for the rising thresholds and ramped down in 2 ms for the falling ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Row bounds
   * - VDD, POR_N released
     - 1.25 V
     - 1.31 V
     - 1.18 V
     - 1.16 V
     - 1.0 to 1.55 V
   * - VDD, POR_N asserted again
     - 0.91 V
     - 0.88 V
     - 0.68 V
     - 0.83 V
     - at least 0.6 V
   * - VDDH, POR_N released
     - 3.59 V
     - 3.82 V
     - 3.15 V
     - 3.13 V
     - 2.8 to 4.3 V
   * - VDDH, POR_N asserted again
     - 3.33 V
     - 3.54 V
     - 2.82 V
     - 2.85 V
     - at least 2.5 V
   * - Static current, both rails
     - 0.092 uA
     - 0.049 uA
     - 0.047 uA
     - 0.157 uA
     - at most 0.3 uA

The same bench ramps both rails in 1 us and in 100 us, together and in either order. POR_N is released once in each case, never before both rails have passed their thresholds, and is not judged while VDD is under 0.6 V, where no CMOS level is defined. Every current of the block is a copy of a reference of some tens of nanoamperes, which lags a fast rail by a few microseconds. When the later rail rises in 1 us, POR_N is released 0.9 to 2.2 us after it has reached its level. The falling thresholds hold for rails that fall in about a millisecond or more. A faster fall can leave POR_N high until VDD is far below 0.6 V, so the power-on reset is no brown-out detector. A supply dip that leaves POR_N high can leave the flops in any state, and EN low and then high again restarts the wake with its whole clamp count from any of them. A supply dip must therefore be followed by a new wake.

For rails that rise in some tens of microseconds or more, POR_N is released, and READY rises 40 clocks later, while the rails are still under their operating minimum. Bursts must then wait until both rails are valid. In the powerup bench (VDD in 1 us, VDDH from 2 to 3 us, EN high, the whole driver with the sequencer through d_cosim), READY rises 1.9 us after both rails reach 99.9% at tt, with the bias currents and the cascode gate within 1% of their operating point.

Inverted-burst mode
-------------------

INV selects the polarity of the next transmission. The sequencer loads INV_Q from the INV pin on the clock edge where CLAMP rises at the wake and holds it until the next wake. INV is not synchronised, because the first clock edge after EN rises can be a runt that the and3 cuts, so INV must be stable from EN rising until CLAMP rises, 2 to 3 clocks later. Outside that window INV may change at any time, also while the driver sleeps or transmits; a change waits for the next wake. A restart during the sleep entry reloads INV_Q on its own CLAMP edge, and POR_N clears it. The sequencer testbench changes INV in each phase of the wake and the sleep entry, at power-up and during a restart.

INV_Q drives, through a level shifter to VDDH, four nfet_g5v0d10v5 switches (sievra_swap) that take INP and INN to the two R1 ends, straight while INV_Q is low and exchanged while it is high, so that OUT - VREF = -10 (INP - INN) in an inverted frame. The exchange happens while the clamp holds OUT on VREF. Either polarity passes through one switch of the same size, about 22 ohm at tt and 29 ohm at ss_hot, so both see the same source resistance. The exchange bench drives a DC input through both polarities at every corner, and the sum of the two gains is under -40 dB of either (row exchange_balance). It is -185 dB at worst (ss_hot), as equal as the simulator resolves, because the same switches carry either polarity.

A burst and its inverse, sent in two frames, cancel the driver's even-order distortion in their difference and its fundamental in their sum. The inverted bench runs the whole driver through two 14 us frames in one transient: a wake with INV low, the 2 MHz Gaussian burst at 2 Vpp, sleep, then a wake with INV high, the same burst and sleep. INV rises during the first sleep entry, after that frame's CLAMP edge. `make signoff` runs the bench on 500 ohm with 30 pF and on 1.5 kohm with 10 pF at every corner, and holds its figures by rows of the project's own. The first table gives their worst figures, the second the worst of each figure over all four loads at each corner from `make inverted` (doc/inverted.csv). Both ran with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner and load of the worst
   * - hd2_inverted_500ohm, hd2_inverted_1500ohm
     - HD2 of the inverted frame
     - at most -32 dBc
     - -38.1 dBc
     - ss_cold, 500 ohm, 30 pF
   * - pair_hd2_500ohm, pair_hd2_1500ohm
     - second harmonic of the two frames' difference, against its fundamental
     - at most -60 dBc
     - -72.1 dBc
     - ss_hot, 500 ohm, 30 pF
   * - pair_sum_residual_500ohm, pair_sum_residual_1500ohm
     - fundamental of the two frames' sum, against one frame's
     - at most -40 dB
     - -72.7 dB
     - ss_cold, 500 ohm, 30 pF
   * - inverted_hold_500ohm, inverted_hold_1500ohm
     - OUT - VREF asleep and waking, both frames and both sleep entries
     - at most 50 mV
     - 12.6 mV
     - ff_hot, 1.5 kohm, 10 pF
   * - inverted_wake_500ohm, inverted_wake_1500ohm
     - wake of either frame
     - at most 3 us
     - 2.11 us
     - every corner and load

.. list-table::
   :header-rows: 1

   * - Corner, worst of four loads
     - HD2, straight frame
     - HD2, inverted frame
     - Difference, second harmonic
     - Sum, fundamental
     - OUT - VREF
   * - tt
     - -40.4 dBc
     - -40.4 dBc
     - -77.5 dBc
     - -80.2 dB
     - 8.5 mV
   * - ss_cold
     - -38.1 dBc
     - -38.0 dBc
     - -74.1 dBc
     - -72.7 dB
     - 8.6 mV
   * - ss_hot
     - -39.25 dBc
     - -39.18 dBc
     - -72.1 dBc
     - -75.0 dB
     - 9.9 mV
   * - ff_hot
     - -42.2 dBc
     - -42.1 dBc
     - -82.0 dBc
     - -84.2 dB
     - 12.6 mV

The straight and inverted frames' HD2 differ by at most 0.11 dB, and the difference carries its second harmonic 33 to 46 dB under either frame's. What is left is largest on 500 ohm at every corner, and on 30 pF at each resistance. The wake is 2.111 us in every case, READY's count.

With the driver asleep after a wake with INV high, and with INV toggling at 10 MHz while it sleeps, the power-down current is 1.28 uA and 1.65 uA at ff_hot, against 1.21 uA with INV low (powerdown bench, rows powerdown_inv_high and powerdown_inv_toggling, limit 2 uA). The toggling adds 0.37 uA, all of it from VDD, where the sequencer's input logic follows INV.

Every level shifter comes up in a known state while VDD is absent. Its cross-coupled loads are skewed, so with VDDH up first the driver reads as asleep: the feedback network open at its VREF and OUT ends, the clamp open and the straight pair of exchange switches closed. The powerup bench also runs a copy of the analog blocks with VDDH ramped in 1 us and VDD 4 us after it, the DAC powered from VDD and the copy's logic inputs held low, as the power-on reset holds them. At every corner no level shifter reads awake (row powerup_vddh_first_asleep), the highest voltage on VIP and VIN is 0.99 V (ff_hot, row powerup_vddh_first_inputs, at most 1.98 V), reached once VDD and the DAC are up, and the largest voltage across a thin-oxide device that the probe reads is 1.85 V (ff_hot, row powerup_vddh_first_thin_oxide, at most 1.98 V). The probe reads only the devices named under Results.

.. figure:: model_pair.png

   The pair's difference and sum against burst frequency, on the model at tt, 1 kohm and 20 pF: HD2 of one burst, the second harmonic of the difference against its fundamental, and the fundamental of the sum against one burst's. Made by `make model-sweeps` (doc/model_pair.csv).

On the model (doc/model_pair.csv) the difference keeps its second harmonic 90.8 dB under its fundamental at 2 MHz and 70.2 dB under at 5 MHz, and the sum's fundamental is 88.2 dB under one burst's at 2 MHz. The model has no exchange switches and no wake: its inverted frame is a run of its own with INP and INN exchanged at its inputs, so what remains shows how far the model's own asymmetries and the record's numerics let the pair cancel, not the circuit's figures in the tables above.

Design
------

The transconductor is an nfet_01v8_lvt pair (300/1 each, 120 uA tail at tt) with push-pull output mirrors into node A. Its load and output mirrors are pfet_01v8_lvt 50/1.5 with 830 ohm of res_high_po in each source (50 mV), and its sinking mirror is nfet_01v8_lvt 25/2 with 2.5 kohm in each source (0.15 V) under native nfet_05v0_nvt cascodes, so that both output copies see their diodes' drain voltages. The source resistors cut the mirrors' share of the offset, and the native cascodes keep G6, and with it node A, low. A 2 Mohm res_high_po from the tail to VSS keeps the pair's loads conducting while asleep, so that the pair's channel charge at wake cannot lift its drains above VDD.

Node A is held by a thin-oxide common-gate pair (nfet_01v8_lvt and pfet_01v8_lvt) that carries 20 uA standing current. A half-size replica sets their gates. Its lower diode is a thin nfet (6/1), so A sits near the gate of the sinking cascodes, where the transconductor's two outputs see equal drains, and the replica gate VGN stays inside the thin-oxide range at ss_cold. An nfet_g5v0d10v5 cascode keeps VDDH off the thin nfet's drain. Its gate VCASN is a copy of the replica under one 5 V diode, so the thin drain follows VGN over the corners. Unity pfet_g5v0d10v5 and nfet_g5v0d10v5 mirrors (70/1.4) rebuild each half-wave at XUP and XDN, the ends of the level-shift diode chain. Each of XUP and XDN carries a 0.17 pF cap_mim_m3_1 to VSS through 38 kohm of res_high_po, which sets the loop's dominant pole and puts a zero above the crossover. The follower is 600 um of nfet_05v0_nvt as pull-up and 2.4 mm of pfet_g5v0d10v5 as pull-down in its own well on OUT. Its level-shift diodes are 85% of a pull unit, which sets about 182 uA of quiescent current at tt.

The power-on reset compares the current of six 5 V pfets in series (gates on VSS) with a copy of the current of sixteen lvt pfets, which overtakes it near 1.2 V of VDD, because the 5 V pfet's threshold is near 1 V. Both move together over the corners. VDDH is compared with two 5 V pfet and two 5 V nfet thresholds. A second sink unit in each comparator while in reset gives the hysteresis, and Schmitt triggers with 5 V nfet inputs hold POR_N low while VDD is too low for the comparators.

Every bias current comes from a constant-gm reference on res_high_po, gated by BIAS_EN and with its own start-up circuit. It holds the gm of the input pair, and of the devices that run in weak inversion, to the spread of the resistor. Its enable inverter releases slowly, so at sleep entry the transconductor runs on while the 5 V side winds down.

The feedback network is 46 res_high_po units of 4.75 kohm (w = 2.85 um), two in each R1 and 21 in each R2, with a 0.2 pF cap_mim_m3_1 across each R2. Matched 5 V transmission gates at the VREF end of R2P and the OUT end of R2N open it while the driver sleeps. Asleep, small devices pull the pull-up's gate to VSS and hold the pull-down's gate and XMID on OUT.

Four nfet_g5v0d10v5 switches of 100/0.5 (sievra_swap) take INP and INN to the two R1 ends, straight while INV_Q is low and exchanged while it is high. Each has about 22 ohm at tt and 29 ohm at ss_hot at the DAC's common mode with its gate at VDDH, and either polarity passes through one switch of the same size, so both see the same source resistance.

The clamp is a 5 V transmission gate from OUT to VREF (nfet 90 um, pfet 130 um, 27 to 41 ohm over the corners) and a smaller one from XMID to VREF (14 and 20 um). At VREF the pfet moves 0.65 to 0.72 times the nfet's channel and overlap charge per um, so it is 1.45 times as wide and the two charges cancel as the clamp opens. XMID is held on VREF rather than on OUT, because the running follower keeps XMID some 6 mV below OUT and a clamp to OUT drove the follower's offset current into the load at the release.

Each level shifter is a cross-coupled 5 V latch with slow output inverters. Its loads are skewed 3.5 to 1 at equal gate area, so that with VDDH up and VDD absent it reads as if its input were low, and a device that is always on, in series with the pull-down of OUT and the pull-up of OUTB, makes every switch open at half the rate at which it closes.

Verilog-A model
---------------

model/sievra.va is a continuous-time model of the whole driver, compiled by OpenVAF and loaded by ngspice through OSDI. Its equations follow the signal path. R1 and R2 are RC lines of two and four sections with the resistors' body capacitance, with the lead capacitor CF across R2 and a stray capacitance at each summing node. The transconductor is gm limited by a tanh to its largest output current, with one pole, and its inputs carry their capacitance to ground and between them. The common-gate devices and mirrors are one pole into node X. Node X has its resistance and a capacitance of cx + dcx/2 on a rising edge and cx - dcx/2 on a falling one, so the node's rise and fall differ as they do in the circuit. The follower is a curve of gain g0 through crossover and g1 beyond vd, with its halves unequal by dg, behind an output resistance of ro (1 + dro/2) while the pull-up sources and ro (1 - dro/2) while the pull-down sinks. The asymmetries of node X and of the follower's output are the sources of HD2.

The model bench of signoff/sievra.toml (benches/model.py) takes every parameter from block simulations at the corner of the run, through the same header and netlists as the other benches, so the core is simulated as extracted.

.. list-table::
   :header-rows: 1

   * - Block simulation
     - Parameters
     - tt value
   * - Transconductor on its own bias, A held at its quiescent level: AC with a differential and a common-mode drive, and the DC transfer
     - gm, tau_gm, imax, cin, cdiff
     - 1.28 mS, 3.65 ns, 121 uA, 406 fF (with the network's stray), 661 fF
   * - Feedback network of the core, OUT driven and then the DAC side driven: DC and AC
     - r1, r2, cf, cbody
     - 9.51 kohm, 100 kohm, 220 fF, 422 fF along each R2
   * - Core with a current into A and a slow servo that holds OUT on VREF: AC
     - rx, cx, tau_mirror, g0, ro
     - 662 kohm, 2.20 pF, 2.71 ns, 0.968, 111 ohm
   * - The same, driven by 2 MHz sines that swing X by 0.1 to 1.15 V
     - g1 and vd from the follower's describing function, dcx from the second harmonic of X, dg and dro from the follower model driven by the recorded X until it gives the second harmonic on OUT
     - 1.022, 0.198 V, -117 fF, -0.032, -0.62

The follower's describing-function gain (open circuit) rises from 0.981 at 0.1 V on X to 1.013 at 1.15 V, as the class-B follower's output resistance falls with its current. Open loop, X carries HD2 of -40.0 dBc at 2 Vpp on OUT. The bench then runs the model and the extracted core through the same 2 Vpp stepped-sine sweep and the same 2 MHz burst, at 1 kohm and 20 pF, and prints both.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 1 kohm, 20 pF)
     - Extracted core
     - Model
   * - 2 Vpp bandwidth
     - 7.16 MHz
     - 7.09 MHz (0.88% low, limit 10%)
   * - HD2, 2 MHz burst at 2 Vpp
     - -41.9 dBc
     - -43.5 dBc

These figures are from the model bench of `make signoff`. The model runs a sweep in 0.2 s, where the core takes 45 s.

`make model-sweeps` runs the model bench at tt and then, on its fitted card, HD2 against burst frequency from 0.5 to 5 MHz with the extracted core at 1, 2 and 4 MHz beside it, and the spectra of 2 MHz bursts under Gaussian, Hann and Tukey envelopes (doc/model_hd2.csv, doc/model_bursts.csv and their plots under Curves). The model's HD2 rises by 18 dB from 1 to 4 MHz where the core's rises by 26 dB (-57.0 to -31.3 dBc), so the model reads 4.4 dB high at 1 MHz, 1.6 dB low at 2 MHz and 3.2 dB low at 4 MHz. Its asymmetries are fitted at 2 MHz from the open-loop X and the follower alone. The two agreed at 2 MHz (-40.9 dBc) before the transconductor's mirrors were degenerated and the replica lowered. The second band of the three bursts is -43.6 dBc on the model for each envelope.

Layout
------

The core (sievra_tia, sievra_follower and sievra_feedback) is drawn by layout/sievra_core.py and checked by signoff/core.toml (DRC, LVS and the loop on the extracted netlist). Every row of signoff/sievra.toml simulates the core as extracted, with its capacitance, and the other blocks as schematics with estimated wire loads. The drawn core is 247 by 484 um (119,400 um2) and carries 2.73 pF of extracted wiring capacitance (`signoff run signoff/core.toml`). The kit's KLayout deck, which signoff/core.toml runs, has no rule for where hvi (75/20) may lie against diffusion and taps, so layout/hvi_rules.drc checks hvdifftap.21 to .23 of the SKY130 periphery rules on the drawn core (`make layout-rules`, part of `make test`): every diffusion or tap that hvi marks lies inside it by at least 0.18 um, and every other keeps 0.18 um from it.

Each group is a row of multi-finger units inside its tap rings. Gate bands run below a row and source/drain bands above it, and each band reaches from the channel only as far as the last unit that uses it, so no band lies over a device. Where a unit sends a single net upwards (the level-shift diodes' XMID, the dummies), its strips are joined above the diffusion and leave in one trunk. The channel on the left holds one metal3 track for each net, ordered by net class: feedback inputs and R2 ends, the lead capacitors' nets, supplies, bias and control, and the node-X nets nearest the groups. Every size comes from the table at the top of the script (finger width, length and count of each group, follower, resistor and node-X chain unit counts, resistor and capacitor sides), and the drawing, the interleaves and the resistor contacts follow from it.

.. list-table::
   :header-rows: 1

   * - Group, bottom to top
     - Devices
     - Arrangement
     - Rings
   * - Bottom mirror
     - XBD, XBO
     - two rows of 7 um fingers at L = 1.4 um, five of each device in each row, ABBA and swapped between the rows, a dummy at each end
     - p+ on VSS
   * - Node-X network on XDN
     - XRXD1 to XRXD8, XCXD
     - eight res_high_po strips across the row (w = 2.85 um, l = 40.5 um) with an unmarked dummy strip at each end, XRXD1 next to the pull-down's gate band, with XCXD (9 by 9 um) beside the chain
     - p+ on VSS around the strips
   * - Pull-down
     - XPD1 to XPD6, XDD1, XDD2, XSD, XSM
     - XSD XSM, then dummy XPD1 XPD2 XDD1 XPD3 XPD4 XDD2 XPD5 XPD6 dummy, pulls and diodes on one centroid; 20 fingers a unit at L = 0.5 um, 20 um wide in the pulls and 17 um in the diodes
     - n+ on OUT in the pull-down's own n-well, grounded p+ around the well
   * - Pull-up, upside down
     - XPU1 to XPU6, XDU1, XDU2, XSU
     - XSU, then as the pull-down; 5 fingers a unit at L = 0.9 um, 20 um wide in the pulls and 17 um in the diodes
     - p+ on VSS, n-well ring on VDDH around it
   * - Node-X network on XUP
     - XRXU1 to XRXU8, XCXU
     - mirror image of the network on XDN, XRXU1 next to the pull-up's gate band
     - p+ on VSS around the strips
   * - Top mirror
     - XTD, XTO, XRS
     - as the bottom mirror, XRS in a third row
     - n+ on VDDH, n-well on VDDH
   * - Cascode
     - XCAS
     - one row
     - p+ on VSS
   * - Thin nfets
     - XRN, XRB, XCGN
     - one row
     - p+ on VSS
   * - Thin pfets
     - XCGP, XRP
     - each in its own n-well
     - n+ on A, n+ on AREP
   * - Network switches
     - XSPN, XSNN and XSPP, XSNP
     - nfets in one row, pfets in another
     - p+ on VSS; n+ on VDDH in an n-well
   * - Feedback network
     - R1 and R2 of both sides, 46 res_high_po units
     - R2 ABBA, R1P R1N R1N R1P, R2 ABBA, an unmarked dummy strip at each end
     - p+ on VSS
   * - Lead capacitors
     - XCFP, XCFN
     - 10 by 10 um, at the top of the channel, each on the ends of its own two tracks, mirror images
     -

The follower halves face each other across XMID, with their gates outwards towards the node-X networks and the mirrors that drive them. Each network lies against the gate band of its half. Its chain runs across the row as strips joined end to end in metal1, and a metal2 riser of about 6 um, over the dummy strip and the ring, takes the node from the band to the near head of the first unit, so the node's own wire ends at that head. The other units, and the capacitor's top plate, fed in metal4 from the far head of the last unit, are isolated from the node by the first unit. Cut from its node, the chain takes 2.8 fF off XUP and off XDN (`signoff extract`), which is what the riser and the first head add. The two networks are mirror images, so the chains and capacitors of XUP and XDN are equal and equally fed. The follower's bands lie outside its rings and its metal1 strips cross the rings' sides over their local interconnect, so no band of XUP, XDN or XMID crosses the well on OUT, and every diffusion stays within 15 um of its tap. The grounded p+ ring around the well on OUT and the n-well ring on VDDH around the pull-up collect what the well and the pull-up's n+ sources on OUT inject when the element drives OUT beyond a rail. A dummy on OUT at each end of each follower row gives the end units and the diodes the same neighbours. The diodes' fingers are 17 um wide where the pulls keep 20 um, and start level with the pulls' on the gate side. The mirrors are drawn in 7 um fingers where the schematic gives 14 um (w = 70 um, nf = 5), because five fingers a side cannot share one centroid. LVS compares the total width of parallel fingers and drops the shorted dummies, and the extracted netlist simulates the drawn fingers.

The table gives the extracted capacitance of the follower's nets (`signoff run signoff/core.toml`, capacitors of the extracted netlist, in fF; the node-X capacitors and resistors themselves are devices and not included). Most of it on XUP, XDN and XMID belongs to the devices, in the contact-to-gate coupling of the pull-down units on XDN and of the pfet diodes, most of the latter to XMID.

.. list-table::
   :header-rows: 1

   * - Net
     - VSS
     - VDDH
     - OUT
     - XMID
     - Others
     - Total
   * - XUP
     - 34.0
     - 48.8
     - 33.0
     - 19.6
     - 9.4
     - 144.7
   * - XDN
     - 122.1
     - 0
     - 136.1
     - 89.5
     - 8.4
     - 356.2
   * - XMID
     - 16.7
     - 4.2
     - 38.8
     -
     - 109.7
     - 169.3
   * - OUT
     - 907.8
     - 75.2
     -
     - 38.8
     - 213.0
     - 1234.8

XUP and XDN have no capacitance between them. XMID's others are almost all its coupling to XUP (19.6 fF) and XDN (89.5 fF), and OUT's are mostly its coupling to XDN (136.1 fF), XUP (33.0 fF) and VIN (14.5 fF).

The feedback network's 46 units form one array. R1 of both sides sits at its centre as R1P R1N R1N R1P, and R2 is ABBA on either side, swapped between the sides, with the odd unit placed so that each side's R2 centroid lies within 0.48 um of its R1 centroid, so the gain R2/R1 does not follow a sheet gradient. Each chain runs from R1 out along one side and back along the other, and its connections run in metal2 lanes over the units' contact heads, as many lanes as the order needs. The taps reach bands under and over the array in metal3, and the bands of VIP and VIN have VSS on both sides. The lead capacitors' feeds are mirror images, and beside the capacitors the extracted netlist gives 14.4 fF from VIP to VREF and 14.5 fF from VIN to OUT, with 27.5 fF from VIP and 25.2 fF from VIN to VSS.

.. image:: sievra_core_layout.png

Results
-------

The table holds every row of the specification. Unless the source says otherwise, the figures come from `make signoff` as CI ran it on commit 006b8ad on 2026-12-24, with the core extracted and the other blocks as schematics (printed by the tool as "on the schematic"). Typical is the range at tt over the four corners of the load (500 and 1500 ohm, 10 and 30 pF), worst is the worst over every corner and load.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Corner and load of the worst
     - Source
   * - 2 Vpp closed-loop bandwidth
     - at least 3 MHz
     - 6.22 to 7.75 MHz
     - 4.31 MHz
     - ss_hot, 500 ohm, 10 pF
     - extracted core, bandwidth bench
   * - HD2, 2 MHz burst at 2 Vpp
     - at most -32 dBc
     - -43.9 to -40.6 dBc
     - -38.5 dBc
     - ss_cold, 1.5 kohm, 30 pF
     - extracted core, hd2 bench
   * - Loop phase margin at quiescence
     - at least 45 deg
     - 60.1 to 75.3 deg
     - 52.3 deg
     - ff_hot, 1.5 kohm, 30 pF
     - extracted core, loop bench
   * - Enable to a ready, settled output
     - at most 3 us
     - 2.13 us
     - 2.13 us
     - every corner and load
     - extracted core with the sequencer through d_cosim, transmit bench
   * - Output from VREF, asleep and waking
     - at most 50 mV
     - 6.2 to 8.5 mV
     - 12.6 mV
     - ff_hot, 1.5 kohm, 10 pF
     - transmit bench
   * - Enabled quiescent power (tt only)
     - at most 1.8 mW
     - 1.70 mW
     - 1.70 mW
     - tt, 1 kohm, 20 pF
     - quiescent bench
   * - Power-down current, both rails (ff_hot only)
     - at most 2 uA
     - 
     - 1.21 uA
     - ff_hot, 1 kohm, 20 pF, clock running
     - powerdown bench, sequencer as kit cells on transistors, with the power-on reset
   * - Model against the core, 2 Vpp bandwidth (tt only)
     - at most 10%
     - 0.88%
     - 0.88%
     - tt, 1 kohm, 20 pF
     - model and extracted core, model bench
   * - Burst gain, typical corner
     - 17 to 23 dB
     - 19.67 to 19.92 dB
     - 19.67 dB
     - tt, 500 ohm, 10 pF
     - transmit bench
   * - Burst gain, every corner
     - 17 to 23 dB
     - 19.67 to 19.92 dB
     - 19.31 dB
     - ss_hot, 500 ohm, 10 pF
     - transmit bench
   * - Output from VREF, 8 mismatch samples
     - at most 50 mV
     - 
     - 25.5 mV
     - tt, 1 kohm, 20 pF, sample 7
     - transmit bench
   * - HD2, 8 mismatch samples
     - at most -32 dBc
     - 
     - -40.6 dBc
     - tt, 1 kohm, 20 pF, sample 7
     - hd2 bench
   * - Sequencer testbench failures
     - 0
     - 0
     - 0
     - 
     - Icarus, sequencer bench
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - 0
     - 
     - Icarus, sequencer bench
   * - Sequencer routing and DRC violations
     - 0
     - 0
     - 0
     - 
     - OpenROAD flow, flow bench
   * - Sequencer worst slack, slow corner, 5% derate
     - at least 0 ns
     - 
     - 0.883 ns
     - hold
     - OpenSTA on the routed block, flow bench
   * - Sequencer worst slack, fast corner, 5% derate
     - at least 0 ns
     - 
     - 0.205 ns
     - hold
     - OpenSTA on the routed block, flow bench
   * - HD2 at tt (stretch, gates nothing)
     - at most -40 dBc
     - -43.9 to -40.6 dBc
     - -40.6 dBc
     - tt, 500 ohm, 30 pF
     - hd2 bench
   * - 3 Vpp bandwidth on 5.5 V at tt (stretch)
     - at least 3 MHz
     - 5.98 to 7.11 MHz
     - 5.98 MHz
     - tt, 500 ohm, 10 pF
     - bandwidth_3vpp bench
   * - Core loop phase margin (signoff/core.toml)
     - at least 45 deg
     - 60.1 to 75.3 deg
     - 52.3 deg
     - ff_hot, 1.5 kohm, 30 pF
     - extracted core, loop bench

The project's own rows hold as well (`make signoff`), among them the power-on reset's rows of the por and powerup benches (see Power-on reset) and the inverted-burst mode's (see Inverted-burst mode). The bias settles within 0.47 us of BIAS_EN (ss_hot), within 0.26 us of both rails rising with BIAS_EN high, and within 0.47 us when EN returns during a sleep entry. The transconductor's gm is at least 1.05 mS (ss_hot), and node A stays at least 0.42 V under VDD (ss_cold) and 0.88 V over VSS (ff_hot). The lowest margin over the swing is 49.7 deg and into the element with C0 30 pF 45.9 deg (ff_hot; 42.5 deg on the schematic, listed in signoff/pending), and HD2 into the element with C0 20 pF is -39.7 dBc at worst (ss_cold). The clamp holds the sleep entry within 3.08 mV and leaves 0.024 mV, and its release at the wake moves OUT by at most 4.14 mV (ff_hot, 1.5 kohm, 10 pF). The thin-oxide devices that the probe reads (benches/thin_oxide.ctl: the common-gate pair and its replica, the input pair and its sourcing copy, and the bias devices XNP and XCN under 5 V devices) see at most 1.93 V (ss_cold, quiescent and at wake). The probe leaves out every device whose terminals are all VDD-domain nodes. Of those, the bias block's start-up nfet XSUK fails the thin-oxide rows' limit: as BIAS_EN rises, its gate S is pulled below VSS while its drain P is still at VDD, and it exceeds 1.98 V from gate to drain for some nanoseconds at each wake at tt and at ff_hot. The other VDD-domain devices, those of the power-on reset among them, are not probed. The excursion is listed in signoff/pending. The phase margin on the schematic (50.7 deg at quiescence and 47.2 deg over the swing at ff_hot, 1.5 kohm, 30 pF, `make loop-views`) is short of the 52 and 48 deg sought, and HD2 at tt of the -42 dBc sought. Both targets are listed in signoff/pending.

Curves
------

.. figure:: response.png

   Closed-loop response at 2 Vpp on OUT, every corner and load, extracted core. Made by `make response-picture`, which runs the bandwidth bench's stepped sine on to 20 MHz rather than stopping 4 dB down as the sign-off run does. The dashed line is 17 dB, 3 dB under the gain of 10.

.. figure:: transmit_tt.png

   The whole circuit at tt, 1 kohm and 20 pF, extracted core, sequencer through d_cosim: asleep, a 30 ns EN-low pulse in the first count, the wake sequence, a 2 MHz Gaussian burst and sleep again. Made by `make transmit`.

.. figure:: model_hd2.png

   HD2 of a 2 Vpp Gaussian burst against its frequency, model and extracted core, tt, 1 kohm and 20 pF. Made by `make model-sweeps`.

.. figure:: model_bursts.png

   Spectra on OUT of 2 MHz bursts at 2 Vpp under three envelopes, on the model at tt. Made by `make model-sweeps`.

The pair's difference and sum on the model are shown under Inverted-burst mode, and the layout of the core under Layout.

Changes from the BCD-SOI original
---------------------------------

The design follows chapter 3 of the thesis *High Voltage Integrated Class-B Amplifier for Ultra-Sound Transducers in BCD-SOI Technology*, whose prototype drives 90 Vpp into 100 ohm parallel to 150 pF from +-50 V and +-3 V rails (summary of measured performances, Figure 4.8). Sievra drives 2 Vpp into 1 kohm parallel to 20 pF from 5 V and 1.8 V, so its figures are set by SKY130's devices and by the patch's power budget rather than by the original's voltage range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Original (thesis, Figure 4.8 and chapter 3)
     - Sievra (tt unless noted)
   * - Supplies
     - +-50 V and +-2.5 to +-3.5 V
     - 5 V and 1.8 V
   * - Load
     - 100 ohm parallel to 150 pF
     - 1 kohm parallel to 20 pF
   * - Output swing in use
     - up to 90 Vpp
     - 2 Vpp (3 Vpp on 5.5 V in the stretch row)
   * - Closed-loop gain
     - 40.9 dB at 80 Vpp
     - 19.7 to 19.9 dB
   * - -3 dB bandwidth
     - 6.5 MHz at 80 Vpp, 5.5 MHz at 1 V peak (chapter 4, Figure 4.3)
     - 7.16 MHz at 2 Vpp, 4.31 MHz at worst
   * - HD2
     - better than -35 dB at 90 Vpp
     - -41.9 dBc at 2 Vpp, -38.5 dBc at worst
   * - Quiescent power
     - 37 mW
     - 1.70 mW
   * - Transconductor
     - 60 mS at 4.5 mA (section 3.1)
     - 1.28 mS at a 120 uA tail
   * - Node-X capacitance
     - 10.5 pF at 1 V out (section 3.1.2)
     - 2.20 pF (model bench)

Three changes were made.

The input pair is an nfet_01v8_lvt MOS pair, in place of the pMOS-npn composite pair that stands in for the pnp the original process lacks (section 3.1). The composite has a pole near 10 MHz at the base of the npn, which the original compensates off chip. The MOS pair has no such pole (its gm has one pole near 50 MHz in the model's fit), so the loop is compensated by the small on-chip lead capacitor alone. The cost is gm per current: at gm/ID of about 22 in weak inversion the pair needs a 120 uA tail for 1.29 mS, and it is 300 um wide at L = 1 um to keep its offset low, which puts 0.4 pF on each summing node to ground and 0.6 pF between them.

The transimpedance stage and the follower use 5 V MOS devices (pfet_g5v0d10v5, nfet_g5v0d10v5 and the native nfet_05v0_nvt) in place of the 50 V DMOS devices. The 5 V rail bounds the swing to a few volts and the element's reference sits at its middle, so the driver is sized for 2 mA peaks rather than the original's 700 mA. The devices are slow at the standing current (the mirror path has a 6.4 ns time constant), but node X carries only 2 pF, so the gain-bandwidth still exceeds what the loop needs. The native pull-up has body effect, which unbalances the follower's halves and adds to HD2. Its pull-down pfet sits in its own well on OUT to avoid the same.

The feedback resistors and lead capacitors are on chip (res_high_po and cap_mim_m3_1), in place of the original's external network. This removes the patch's discrete parts and the pins for them, and the four resistors match as one array. The cost is the resistor's spread and temperature coefficient, which move the loop's crossover over the corners, and the network's own capacitance. Each R2 carries about 0.37 pF of body capacitance along its length beside the 0.26 pF lead capacitance (model fit), and the lowest phase margin is 49.7 deg over the swing at ff_hot. The network also sleeps through switches at its VREF and OUT ends, which an external network would not need.
