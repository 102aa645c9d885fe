Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the specification, the limits and the plan. They worked cases through it by hand on the kit's model cards and Liberty files. A second reading of the plan added cases R1 and R2. The review of the first cut on transistors, run at every corner, added R3 to R9. Every finding below was shown with a failing case, and the plan was changed as stated. No limit was eased.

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
     - Constant-gm bias with start-up, and every row simulated on the extracted core. The schematic targets set before drawing (52 degrees, 3.6 MHz, -36 dBc) were then checked on the extracted core itself. Bandwidth and HD2 meet them there. The phase margin is 48.8 degrees at ff_hot, 1.5 kohm, 30 pF, short of the 52-degree target and above the 45-degree limit, because a larger lead capacitor lowers the closed-loop pole R2 CF and took the bandwidth at ss_hot to 3.19 MHz (design notes).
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
