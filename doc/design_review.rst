Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the specification, the limits and the plan. They worked cases through it by hand on the kit's model cards and Liberty files. A second reading of the plan added cases R1 and R2. Every finding below was shown with a failing case, and the plan was changed as stated. No limit was eased.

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
     - Asleep, the pull-down's gate is pulled to OUT and the pull-up's gate to VSS by small devices. Both unity mirrors stop at once when BIAS_EN falls, so neither follower half drives OUT alone.
     - transmit bench at every corner and load, ref_error_mv over asleep, waking through READY and 1 us after EN falls, with a 30 ns EN-low pulse during the first count. wake_us counts from the last EN rise.
   * - DR3
     - high
     - ss_cold, 4.5 V, 500 ohm. An 800 um pull-down needs its gate at 0.06 to 0.11 V at the negative peak, so the bottom mirror leaves saturation.
     - Pull-down of 2.4 mm at L = 0.5 um in 20 um fingers. At ss_cold the gate still falls to 0.20 V and HD2 misses the limit there (pending).
     - hd2 and transmit print pulldown_gate_min_v and mirror_vds_min_v (the same node) at the negative peak, and hd2 prints pullup_gate_max_v. The gm/ID tables include pfet_g5v0d10v5 at ss, 0 C, V_DS = 1.25 V.
   * - DR4
     - high
     - Clamp release at 3 sigma. Pair, load mirrors, TIA mirrors and feedback ratio together exceeded 50 mV.
     - Input pair of 300 um2 each and feedback resistors from one 2.85 um unit. The transconductor's sinking pair is cascoded, which holds the systematic offset under 1 mV. The load mirrors are 50 um2, not 400 um2, to keep their pole above the crossover (design notes).
     - output_hold_mismatch row (8 fixed seeds at tt). The 300-sample record at tt and ff_hot is not made yet (pending).
   * - DR5
     - medium
     - The HD2 budget took the loop gain at 2 MHz, but the harmonic is at 4 MHz.
     - Follower sized for equal gain at the mean output. The loop's suppression is to be taken from the model's own loop.
     - hd2 at every corner. The open-loop comparison and the model's HD2 against frequency come with the Verilog-A model (pending).
   * - DR6
     - medium
     - ss_hot. The resistor reference falls about 26% and gm with it.
     - Tail of four reference units (120 uA at tt), bandwidth checked at every corner.
     - bandwidth at every corner and load (3.39 MHz at worst, ss_cold).
   * - DR7
     - medium
     - ff_hot, 1.5 kohm, asleep. R1 + R2 pull OUT toward the DAC's common mode by 27 mV, 42 mV if the DAC drives 0 V.
     - The DAC must hold its common mode VDD/2 while the driver sleeps (datasheet).
     - transmit asleep window at ff_hot. The run with INP and INN at 0 V is not made yet (pending).
   * - R1
     - medium
     - A bench that applies 0.2 Vpp at the input gets less than 2 Vpp at OUT once the loop rolls off, so a follower that clips at a true 2 Vpp could pass hd2.
     - The hd2 bench scales the DAC until the burst swings 2 Vpp on OUT within 1%, and fails the run if that is not reached in four passes.
     - hd2 prints out_vpp and dac_vpp at every corner and load.
   * - R2
     - medium
     - Rails rising with EN already high. No flop is reset, so READY can start high over an unbiased driver.
     - EN must be held low until both rails are valid (datasheet). The outputs are the sequencer's state, so READY can rise only after CLAMP has fallen. A power-on reset is not built (pending).
     - tb/reset_tb.sv checks the outputs after reset. The random power-up case has no test yet.
