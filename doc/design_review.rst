Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the specification, the limits and the plan. They worked cases through it by hand on the kit's model cards and Liberty files. A second reading of the plan added cases R1 and R2. The review of the first cut on transistors, run at every corner, added R3 to R9. A review of the drawn core, run on the extracted netlist and the layout script, added R10 to R18, and a second review of the plan that followed added R19 to R23. A review of the design with its margins chosen on the schematic, run with `signoff sim` and a timed CI run, added R24 and R25, and a review of the plan for the inverted-burst mode and the drawn transconductor added R26 to R29, and a reading of the thin-oxide probe added R30. R26 to R28 belong to the transconductor's drawing and are entered as planned there. Every finding below was shown with a failing case, and the plan was changed as stated. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Power-down at ff_hot with the 20 MHz clock running. Flops and a clock gate on the free-running clock drew 1.5 to 3 uA of logic current against the 2 uA limit.
     - CLK passes a kit and2 gated by EN before any flop, and the counter clock passes a kit clock gate that closes at READY.
     - powerdown bench at ff_hot, sequencer as kit cells on transistors, clock running with 2 ns edges through 50 ohm. It prints the current of each rail (idd_vdd_ua, idd_vddh_ua) and their sum (idd_ua, 0.47 uA).
   * - DR2
     - high
     - Sleep entry. Pulling the pull-down's gate hard to VDDH coupled 85 to 280 mV onto OUT, and no bench looked after EN fell.
     - Asleep, the pull-down's gate is pulled to OUT, XMID is held on OUT and the pull-up's gate is pulled to VSS by small devices. The level shifters' slow output stages ramp every sleep switch over some 30 ns, and the transconductor outlives the 5 V side by some 50 ns (design notes).
     - transmit bench at every corner and load, ref_error_mv over asleep, waking through READY and 1 us after EN falls, with a 30 ns EN-low pulse during the first count. wake_us counts from the last EN rise.
   * - DR3
     - high
     - ss_cold, 4.5 V, 500 ohm. An 800 um pull-down needs its gate at 0.06 to 0.11 V at the negative peak, so the bottom mirror leaves saturation.
     - Pull-down of 2.4 mm at L = 0.5 um in 20 um fingers. At ss_cold and 500 ohm its gate falls to about 0.12 V and the bottom mirror keeps about 50 mV of saturation margin. The first cut's HD2 miss at ss_cold came from node A (R3), not from this mirror (R4).
     - hd2 prints the pull-down gate's minimum (pulldown_gate_min_v), the pull-up gate's maximum (pullup_gate_max_v) and the bottom mirror output's V_DS - V_DSAT at the negative peak (mirror_sat_margin_v, from a probe copy of XBO). The gm/ID tables include pfet_g5v0d10v5 at ss, 0 C, V_DS = 1.25 V.
   * - DR4
     - high
     - Clamp release at 3 sigma. Pair, load mirrors, TIA mirrors and feedback ratio together exceeded 50 mV.
     - Input pair of 300 um2 each and feedback resistors from one 2.85 um unit in one common-centroid array. The transconductor's sinking pair is cascoded. Its load and output mirrors are 75 um2 (50/1.5) and its sinking mirror 50 um2 (25/2), a compromise between their share of the offset and the pole on the pair's drains (design notes).
     - output_hold_mismatch row (8 fixed seeds at tt), and the 300-sample record of `make mismatch` at tt and ff_hot in doc/mismatch.csv.
   * - DR5
     - medium
     - The HD2 budget took the loop gain at 2 MHz, but the harmonic is at 4 MHz.
     - Follower sized for equal gain at the mean output. The model computes the suppression from its own loop.
     - hd2 at every corner. The model bench prints the open-loop HD2 of node X (-37.6 dBc at tt) beside the closed-loop HD2 of the core and the model at 2 MHz, and `make model-sweeps` records the model's HD2 from 0.5 to 5 MHz with the core at 1, 2 and 4 MHz (doc/model_hd2.csv).
   * - DR6
     - medium
     - ss_hot. The resistor reference falls about 26% and gm with it.
     - Constant-gm reference on res_high_po, so the pair's gm follows 1/R instead of (VDD - V_GS)/R (R5).
     - gm bench and row gm_min at every corner, bandwidth at every corner and load.
   * - DR7
     - medium
     - ff_hot, 1.5 kohm, asleep. R1 + R2 pull OUT toward the DAC's common mode by 27 mV, 42 mV if the DAC drives 0 V.
     - The DAC must hold its common mode VDD/2 while the driver sleeps (datasheet).
     - transmit asleep window at every corner and load. Sleep switches now open the network at its VREF and OUT ends (R8), so the DAC level no longer reaches OUT. The run with INP and INN at 0 V is part of `make crossings` (doc/crossings.csv).
   * - R1
     - medium
     - A bench that applies 0.2 Vpp at the input gets less than 2 Vpp at OUT once the loop rolls off, so a follower that clips at a true 2 Vpp could pass hd2.
     - The hd2 bench scales the DAC until the burst swings 2 Vpp on OUT within 1%, and fails the run if that is not reached in four passes.
     - hd2 prints out_vpp and dac_vpp at every corner and load.
   * - R2
     - medium
     - Rails rising with EN already high. No flop is reset, so READY can start high over an unbiased driver.
     - A power-on reset (circuits/sievra_por.sp) holds POR_N low until both rails pass their thresholds, and the sequencer's flops are reset while POR_N or EN is low. A state that looks legal can come out of power-up too, so the reset, not a check of legal states, removes the case. The outputs are the sequencer's state, so READY can rise only after CLAMP has fallen.
     - tb/sequencer_tb.sv starts every flop from 64 seeded random states with EN high, then asserts and releases POR_N, and counts as failures READY high with BIAS_EN low or CLAMP high and any step off the counted wake. The por bench judges the thresholds, hysteresis, releases and current at every corner (rows por_*), and the powerup bench the whole driver with EN high while the rails rise (rows powerup_*).
   * - R3
     - high
     - ss_cold at quiescence. A replica of a 5 V nfet diode under a pfet_01v8_lvt diode put node A at 1.46 V, 0.16 V from VDD = 1.62 V, so the transconductor's sourcing output was in triode. That gave 65.6 mV of settled offset and HD2 of -25.7 dBc.
     - The replica's lower diode is a thin nfet_01v8_lvt (2/1), so A sits near G6, where the sourcing and sinking outputs of the transconductor see equal drains.
     - quiescent prints a_to_vdd_v, a_to_vss_v and out_offset_mv, judged at every corner by the rows node_a_to_vdd and node_a_to_vss (at least 0.3 V), and at the crossings of `make crossings`. hd2 at ss_cold at every load.
   * - R4
     - low
     - ss_cold, hd2. One node was printed under two names, and DR3 blamed the bottom mirror for the HD2 miss.
     - One figure a node, and the bottom mirror output's saturation margin. DR3 corrected.
     - hd2 prints pulldown_gate_min_v, pullup_gate_max_v and mirror_sat_margin_v.
   * - R5
     - high
     - Every corner. The crossover spread from 3.05 to 12.4 MHz because the tail current followed (VDD - V_GS)/R, and extraction adds capacitance at X, XUP, XDN and OUT.
     - Constant-gm bias with start-up, and every row simulated on the extracted core. The schematic targets set before drawing (52 degrees, 3.6 MHz, -36 dBc) were then checked on the extracted core itself. Bandwidth and HD2 meet them there. The phase margin is 48.8 degrees at ff_hot, 1.5 kohm, 30 pF, short of the 52-degree target and above the 45-degree limit, because a larger lead capacitor lowers the closed-loop pole R2 CF and took the bandwidth at ss_hot to 3.19 MHz (design notes). The node-X networks of R10 later met the target on the extracted core.
     - gm bench and row gm_min, startup bench and rows bias_settle and bias_start_rails, loop, bandwidth and hd2 at every corner and load on the extracted core.
   * - R6
     - medium
     - tt, 1.5 kohm, 10 pF, transmit. OUT moved -32.8 mV at wake as XMID was charged from 0 V through the clamp, +28.5 mV in the clamp phase and +28.9 mV at sleep entry. One mismatch sample of eight reached 50.4 mV.
     - XMID held on OUT while asleep, slow level-shifter outputs, matched transconductor mirrors of larger area, no mirror kill switches, and a transconductor that outlives the 5 V side at sleep entry (design notes).
     - transmit prints asleep_mv, wake_edge_mv, clamp_mv, release_mv, sleep_entry_mv, sleep_hold_mv, sleep_left_mv and out_at_ready_mv beside ref_error_mv. output_hold_mismatch and doc/mismatch.csv.
   * - R7
     - low
     - The estimated wire loads covered only the core, and a follower comment gave the native device's V_GS with its body on the source.
     - Wire loads on sievra_gm and sievra_bias. The core takes its wiring from extraction. Comment corrected.
     - the netlists.
   * - R8
     - medium
     - ff_hot, asleep. The feedback network kept a DC path from VREF and OUT to the DAC, so VREF supplied 36 uA while the rails drew 0.47 uA.
     - Matched 5 V transmission gates open R2P at VREF and R2N at OUT while asleep.
     - powerdown prints vref_source_ua, dacp_source_ua and dacn_source_ua beside the rails. What VREF still supplies at ff_hot (about 4.3 uA) is leakage of the pull-down's n-well on OUT.
   * - R9
     - medium
     - ff_hot, 1.5 kohm, 30 pF. The margin fell from 47.4 degrees at quiescence to 42.1 degrees with OUT below VREF.
     - The compensation is judged at the lowest margin over the swing.
     - loop prints the lowest margin with OUT held from 1 V below to 1 V above VREF in 0.1 V steps (phase_margin_min_deg, phase_margin_min_out_v), judged by the row phase_margin_swing (R12).
   * - R10
     - high
     - ff_hot, 1.5 kohm, 30 pF, loop. 48.8 degrees at quiescence and 45.1 over the swing on the extracted core, but 39.5 and 33.6 degrees on the schematic. The difference was routing on XUP (236 fF), XDN (581 fF) and XMID (345 fF), most of it from metal2 bands that ran the whole follower row over the OUT well.
     - A cap_mim_m3_1 of 9 by 9 um (0.17 pF) through 38 kohm of res_high_po on each of XUP and XDN, drawn, and every band cut to the units that use it and kept off the OUT well. The unity mirrors went to 70/1.4 and the level-shift diodes to 85% of a pull unit to move the non-dominant poles (design notes, "Node X compensated on purpose"). The design targets of 52 and 48 degrees hold on the extracted core (52.4 and 49.8 degrees at ff_hot, 1.5 kohm, 30 pF) but not on the schematic (50.8 and 47.2), after the thin-oxide fix of R14 and R23 took 3 to 4 degrees. That target is open in signoff/pending with its three attempts.
     - loop at every corner and load, on the schematic and on the extracted core (`make loop-views`, doc/loop_views.csv), rows phase_margin and phase_margin_swing, drc and lvs of signoff/core.toml.
   * - R11
     - medium
     - ff_hot, Butterworth-Van Dyke element with C0 30 pF in place of the lumped load: 39.9 degrees at quiescence. Above resonance the element is C0 alone, and no resistor damps the follower's pole.
     - benches/element.inc models the element (C0 in parallel with 1 kohm, 3.17 mH and 2 pF, and 100 kohm from OUT to VREF). The node-X networks of R10 were sized against C0 of 30 pF.
     - element bench at C0 10, 20 and 30 pF and every corner, row element_phase_margin (at least 45 degrees; 45.9 degrees at ff_hot with C0 30 pF on the extracted core, 42.6 on the schematic, which stands in signoff/pending). element_hd2 bench and row element_hd2 (C0 20 pF, every corner).
   * - R12
     - medium
     - ff_hot, 1.5 kohm, 30 pF. The loop's grid of five OUT levels missed the lowest margin, 44.82 degrees at 0.69 V under VREF.
     - benches/loop.inc steps OUT every 0.1 V from 1 V below to 1 V above VREF.
     - loop prints phase_margin_min_deg and phase_margin_min_out_v, row phase_margin_swing.
   * - R13
     - high
     - transmit at tt and ff_hot, 1 kohm, 20 pF. Sleep entry moved OUT by 17 to 20 mV on top of the offset at READY, and the worst of 600 mismatch samples reached 49.3 mV of ref_error.
     - The sequencer closes the clamp at sleep entry, drops BIAS_EN 4 clocks later and opens the clamp 20 clocks after that. The clamp's switches are about 100 ohm. The offset at READY is treated under R20.
     - transmit prints sleep_hold_mv and sleep_left_mv at every corner and load, rows sleep_entry_hold and sleep_entry_left (at most 5 mV; 4.03 and 0.027 mV at worst). `make mismatch` (doc/mismatch.csv): 39.0 mV of ref_error at worst over 600 samples.
   * - R14
     - medium
     - ss_cold. The common-gate nfet XCGN had its drain 2.09 V above its body at quiescence and 2.16 V through a burst, because VCASN, three 5 V diodes above VSS, rose to 3.58 V.
     - VCASN comes from a copy of the common-gate replica under a 5 V diode, so the drain CN follows the replica gate VGN over corners and sits about 0.1 V under it at ss_cold. The quiescent, hd2, element_hd2 and transmit benches found two more cases, the bias node NP1 at wake (2.5 V at ff_hot) and the pair's drains D1 and D2 at wake (2.09 V at ff_hot), which a 0.2 pF capacitor on NP1 and a 2 Mohm bleed on the tail remove (design notes, "Thin-oxide voltages").
     - hd2, element_hd2, transmit and quiescent print thin_oxide_max_v and one figure a device. Rows thin_oxide_burst, thin_oxide_element and thin_oxide_wake (at most 1.98 V). hd2 prints cgn_room_min_v, the common-gate nfet's drain room. The planted fault vcasn_narrow_diode.patch is caught by thin_oxide_burst.
   * - R15
     - medium
     - layout. No grounded p+ ring around the n-well on OUT and no n-well ring on VDDH around the pull-up row.
     - Both rings drawn, and the README and datasheet say what is drawn.
     - drc and lvs of signoff/core.toml, doc/sievra_core_layout.png.
   * - R16
     - low
     - layout. R1P and R1N sat beside the left dummy of the feedback array while R2's centroid was near its middle.
     - R1P R1N R1N R1P at the centre of the array and R2 ABBA on either side.
     - lvs of signoff/core.toml, doc/sievra_core_layout.png.
   * - R17
     - low
     - layout. VIP to VREF was 16.1 fF against 11.8 fF from VIN to OUT, and VIP had 24.1 fF to ground against 14.8 fF on VIN.
     - Mirrored feeds for the two lead capacitors, and the bands of VIP and VIN with VSS on both sides (design notes, "VIP and VIN beside other bands").
     - the extracted netlist of `signoff extract signoff/core.toml sievra_core`.
   * - R18
     - low
     - layout. The follower rows had no dummies, offsets held only for one set of sizes, and a branch of the resistor array was never called.
     - Dummies at both ends of each follower row, offsets derived from the size table in layout/sievra_core.py, and the dead branch removed.
     - lvs of signoff/core.toml, which passed again when the replica diode went from 3 to 6 um through the size table alone.
   * - R19
     - high
     - Power-up with VDDH before VDD. With VDD absent the cross-coupled level shifters were left to their loads, so the exchange switches and the network's sleep switches could take any state and the thin input pair's gates could follow VREF through R2.
     - The loads of every shifter's latch are skewed (XP1 0.84/1 against XP2 0.42/2, 3.5 times the current at equal gate area), so with VDD absent each reads as if its input were low: the network open at VREF and OUT, the clamp open and the straight pair of the exchange closed. With a 1 us VDDH ramp the symmetric latch came up in a wrong state rather than with both nodes high (two or three of the three shifters at each corner, and 7 of 20 mismatch samples of the shifter alone at tt), with VIP and VIN near 0.25 V while only VDDH was up. The shifters still flip at VDD = 1.2 V at ss_cold.
     - powerup bench, a copy of the analog blocks with VDDH rising 5 us before VDD: rows powerup_vddh_first_asleep (no shifter reads awake), powerup_vddh_first_inputs (highest voltage on VIP and VIN, 0.99 V at ff_hot, VDD/2 once VDD is up) and powerup_vddh_first_thin_oxide (1.85 V at ff_hot).
   * - R20
     - medium
     - Offset at READY over mismatch. The pair, the TIA mirrors and the feedback ratio alone hold 5.7 mV sigma, and 6 mV would need mirrors of about 2,000 um2 or 0.5 V of degeneration.
     - The load and output mirrors have 50 mV across 830 ohm source resistors, the sinking mirror 0.15 V across 2.5 kohm. Native cascodes on the sinking mirror lower G6 by about 0.3 V, which gives the replica of R23 room to lower node A.
     - `make mismatch` at tt and ff_hot (doc/mismatch.csv): 9.20 and 8.74 mV sigma at READY. The target of 8 mV sigma stands in signoff/pending with its records.
   * - R21
     - medium
     - Node-X capacitance alone sized for the margin takes the bandwidth at ss_hot, 500 ohm, 10 pF under the 3.6 MHz floor.
     - The margin was sought first in the lead capacitors, the unity mirrors' pole and the follower's current, and the node-X capacitor stays at 0.17 pF.
     - bandwidth at every corner and load (4.31 MHz at ss_hot, 500 ohm, 10 pF, extracted core), loop and element benches.
   * - R22
     - medium
     - Every sleep entry. EN gated the clock in the kit and3 and reset every flop, so the clamp could never hold OUT.
     - The and3 is enabled by EN or AWAKE, a flop on the falling edge of the gated clock. Only the power-on reset clears AWAKE, the phase and the counter. EN back high during the sleep entry restarts the wake from the clamp phase.
     - tb/sequencer_tb.sv (sleep entry, EN back high during it), the reset test, the flow and its rows flow_violations, slack_slow and slack_fast, the startup bench's row bias_restart, powerdown with the clock running, and the planted fault awake_ignores_clamp.patch.
   * - R23
     - low
     - ss_cold at wake. The replica gate VGN reached 2.00 V above its body.
     - The replica's lower diode XRB went from 3 to 6 um, which lowers A and VGN by about 60 mV at ss_cold. A wider diode lowers the margin at ff_hot, where the common-gate pfet XCGP then leaves saturation.
     - transmit prints thin_xrn_v and thin_xcgn_v through the wake, row thin_oxide_wake; quiescent prints vgn_v.
   * - R24
     - high
     - transmit, ff_hot, 1.5 kohm, 10 pF. OUT kicked by +13.2 mV when CLAMP fell at the end of the wake, always positive, and the kick added to a positive offset at READY.
     - The kick was not the clamp's channel charge. With the clamp devices sized for equal charge and the shifter's edges made equal it fell only to 12.4 mV, and ideal switches carrying no charge still gave 13.0 mV. XNX and XPX held XMID on OUT, 5.6 mV from its running level, so the follower drove about 58 uA into the clamp, which charged the load as the clamp opened. XMID is now held on VREF, XNO and XPO are 90 and 130 um for equal charge at VREF, and the shifters open every switch at half the rate at which they close it (design notes, "Clamp release"). Equal edges were tried and not kept, because they took the wake step at ff_hot, 1.5 kohm, 10 pF from -12.2 to -17.9 mV with no gain on the kick.
     - transmit prints release_kick_mv at every corner and load, held to 5 mV by the row release_kick (4.14 mV at worst, ff_hot, 1.5 kohm, 10 pF); `make mismatch` at 1 kohm, 20 pF and at 1.5 kohm, 10 pF prints the mean, the sigma and the largest excess of ref_error over the offset at READY.
   * - R25
     - medium
     - CI on a clean clone took 26.9 minutes, half of it two planted faults that reran the bandwidth and hd2 benches at every corner and load, and the mode was to add about 5 minutes.
     - The bandwidth sweep settles each step for two periods, records two at 100 points a period and stops once a step is 4 dB down (f3db within 0.03% of the 13-step sweep, 10 to 15 s a run against 46 to 51 s). The hd2 bench starts from a DAC setting of 0.21 and its first pass stops after the burst's peak (HD2 within 0.02 dB, 24 s against 29 s). The narrow-diode fault is caught by a new row on the quiescent bench, thin_oxide_quiescent (2.01 V at ss_cold on the patched copy, 1.93 V in the design). The tail fault is still caught by bandwidth_2vpp (2.57 MHz at ss_hot, 500 ohm, 10 pF on the patched copy) on the cheaper sweep. The mode's rows run on two loads a corner, and `make inverted` records all four.
     - CI's wall time on a clean clone, written in the README: 14 minutes 24 seconds and 85 CPU-minutes, and again 15 minutes 40 seconds and 91 CPU-minutes, on 8 cores on 2026-12-23, with the mode in.
   * - R26
     - high
     - ff_hot, 1.5 kohm, 30 pF. Capacitance on the transconductor's internal nodes of 50 and 200 fF each takes the loop's margin from 52.4 to 51.5 and 48.8 degrees, and the element row has 0.9 degree of room.
     - Planned with the transconductor's drawing: a trial extraction sets its estimated wire loads, and the margin, the element row with it, is recovered on the schematic before it is drawn.
     - planned: the gm bench's excess phase at 10 MHz, held by a row of the project's own at every corner; loop and element on the schematic and with the transconductor extracted.
   * - R27
     - high
     - The offset target of 8 mV sigma cannot come from drawing, because the kit's mismatch follows device area alone.
     - Planned with the transconductor's drawing: the target becomes the hold at 4.5 sigma (the mean offset at READY, plus 4.5 sigma of it, plus the largest excess of ref_error over it, at most 50 mV), with its lever chosen on the schematic. The kick of R24 is removed first, and `make mismatch` already prints the three terms at both loads.
     - planned: `make mismatch` at tt and ff_hot, 1 kohm, 20 pF and 1.5 kohm, 10 pF.
   * - R28
     - medium
     - A locked loop row for the transconductor's configuration cannot run as the benches stand, because signoff supplies only the listed cell and loop.sp never defined sievra_core.
     - Planned with the transconductor's drawing: signoff/gm.toml includes the locked gm.limits.toml, and the loop deck includes the schematic of every block that a configuration may not list. loop.sp and element.sp already include the exchange switches' schematic for signoff/core.toml.
     - planned: gm.toml's row gm_phase_margin; cells.spice of each run.
   * - R29
     - medium
     - Every wake with INV changed while asleep. A synchroniser on INV would see the runt edge that the and3 can cut when EN rises, and a stale polarity would turn the pair's sum from -40 dB into +6 dB.
     - INV_Q is loaded straight from the INV pin on the clock edge that starts the clamp phase of a wake, or of a restart during the sleep entry, and is held until the next wake. INV must be stable from EN rising until CLAMP rises. Only the power-on reset clears INV_Q.
     - tb/sequencer_tb.sv (INV changed in each phase with a count for each, at power-up and during restarts), the reset test, the planted fault inv_loaded_in_sleep_entry.patch, and the inverted bench's two frames (rows pair_sum_residual and pair_hd2).
   * - R30
     - low
     - Every wake, tt and ff_hot: the bias start-up nfet XSUK passes 1.98 V gate to drain for nanoseconds.
     - None in the circuit yet; the documents name the devices the figures cover.
     - None: thin_oxide.ctl leaves out VDD-domain devices (signoff/pending).
