Sievra datasheet
================

Sievra drives one piezoelectric element of an ultrasound patch with a linear copy of a DAC waveform, at a gain of 10, from a 1.8 V and a 5 V rail on SKY130. The amplifier is a class-B transimpedance stage closed by an on-chip resistor network. A wake-up sequencer takes it from power-down to a settled, ready output in about 2.1 us. Every measured figure here comes from the sign-off benches, with the drawn core simulated as extracted and the other blocks as schematics (the README's results table names the run and corners).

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
     - high to wake, asynchronous
   * - CLK
     - input
     - VDD logic
     - 20 MHz clock, free-running
   * - READY
     - output
     - VDD logic
     - high once OUT has settled and the driver may transmit

The transfer is OUT - VREF = 10 (INP - INN), with the 500 ohm DAC source counted in R1.

Conditions of use
-----------------

EN must be held low until both rails are valid, because the sequencer has no power-on reset. EN may fall only after a burst has ended, with the DAC held at its common mode VDD/2. While the driver sleeps, switches open the feedback network at its VREF and OUT ends, so the DAC's level does not reach OUT. The record of `make crossings` includes the asleep window with the DAC at 0 V.

Wake-up sequence
----------------

EN is synchronised by two flops, and BIAS_EN and CLAMP then rise together. While CLAMP is high, OUT is held on VREF and XMID on OUT through 5 V transmission gates. The level shifters ramp every switch gate over some 30 ns, so the switches' channel charge returns through the switch itself. After 24 clocks CLAMP falls and the loop takes over, and after 16 more READY rises. EN low resets every flop at once. The clock reaches the flops only through a kit and2 gated by EN and a kit clock gate that closes at READY, so no logic switches while the driver sleeps or transmits.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after the last EN rise
   * - BIAS_EN and CLAMP rise
     - 2 to 3 clocks, the synchroniser
   * - CLAMP falls
     - 24 clocks later
   * - READY rises
     - 16 clocks later, 2.12 us in the transmit bench at every corner

Sequencer implementation
------------------------

`make flow` (flow/run.sh) takes rtl/sequencer.sv through the stock OpenROAD-flow-scripts flow on sky130hd, from Yosys synthesis to the routed GDS, and checks the GDS with the platform's KLayout DRC deck. The two kit cells of the RTL (clock_enable and clock_gate) are kept as instantiated, the clock tree is built behind the clock gate, and setup and hold are repaired at a slow corner (ss_100C_1v60) and a fast corner (ff_n40C_1v95) with 0.2 ns of hold margin. The SDC, flow/sequencer.sdc, defines a 50 ns clock on CLK with 0.25 ns of setup and 0.1 ns of hold uncertainty, derates every delay by 5% (0.95 early, 1.05 late), and leaves a fifth of the period outside the block on every input and output.

Because EN gates CLK in the and2, the SDC times the inputs from the falling edge of CLK, as if EN changed while CLK is low. In use EN stays asynchronous. A change while CLK is high gives one runt edge, which the synchroniser takes (see Wake-up sequence).

The final database is then timed once for each corner in its own OpenSTA session (flow/sta.tcl), with parasitics extracted by OpenRCX from the kit's maximum RC rules at the slow corner and its minimum RC rules at the fast one, the same SDC and derate, and propagated clocks. The session stops unless every flop is clocked from CLK through the and2 and the clock gate. The bench flow of signoff/sievra.toml runs the script, and measure/flow.py reads its three figures from the flow's reports.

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
     - 0.817 ns
     - hold, sync_en to bias_en
   * - Worst slack, fast corner
     - at least 0 ns
     - 0.194 ns
     - hold, sync_en to bias_en

The worst setup slack is 14.5 ns at both corners, on the gating check of EN at the and2. The block has 10 flops and 51 cells besides taps and fill (591 um2) on a die of 51.8 um square. These figures are from `signoff sim signoff/sievra.toml flow`, whose flow run took about a minute on two cores.

Design
------

The transconductor is an nfet_01v8_lvt pair (300/1 each, 120 uA tail at tt) with push-pull output mirrors into node A. Its load and output mirrors are pfet_01v8_lvt 50/1.5, and its sinking pair is a cascoded nfet_01v8_lvt mirror (25/2 under 25/1 cascodes), so that both output copies see their diodes' drain voltages. Node A is held by a thin-oxide common-gate pair (nfet_01v8_lvt and pfet_01v8_lvt) that carries 20 uA standing current. A half-size replica sets their gates. Its lower diode is a thin nfet, so A sits near the gate of the sinking cascode, where the transconductor's two outputs see equal drains. An nfet_g5v0d10v5 cascode keeps VDDH off the thin nfet's drain. Unity pfet_g5v0d10v5 and nfet_g5v0d10v5 mirrors (100/2) rebuild each half-wave at XUP and XDN, the ends of the level-shift diode chain. The follower is 600 um of nfet_05v0_nvt as pull-up and 2.4 mm of pfet_g5v0d10v5 as pull-down in its own well on OUT. The diodes are a third of each output device.

Every bias current comes from a constant-gm reference on res_high_po, gated by BIAS_EN and with its own start-up circuit. It holds the gm of the input pair, and of the devices that run in weak inversion, to the spread of the resistor. Its enable inverter releases slowly, so at sleep entry the transconductor runs on while the 5 V side winds down.

The feedback network is 46 res_high_po units of 4.75 kohm (w = 2.85 um), two in each R1 and 21 in each R2, with a 0.24 pF cap_mim_m3_1 across each R2. Matched 5 V transmission gates at the VREF end of R2P and the OUT end of R2N open it while the driver sleeps. Asleep, small devices pull the pull-up's gate to VSS and hold the pull-down's gate and XMID on OUT.

Layout
------

The core (sievra_tia, sievra_follower and sievra_feedback) is drawn by layout/sievra_core.py and checked by signoff/core.toml (DRC, LVS and the loop on the extracted netlist). Every row of signoff/sievra.toml simulates the core as extracted, with its capacitance, and the other blocks as schematics with estimated wire loads. The mirrors are common-centroid with dummies, each follower half interleaves its output units with its level-shift diodes, the four feedback resistors form one array of the unit with dummies at both ends, and guard rings separate the thin-oxide devices, the 5 V devices and the well on OUT.

.. image:: sievra_core_layout.png

Changes from the BCD-SOI original
---------------------------------

The design follows chapter 3 of the thesis *High Voltage Integrated Class-B Amplifier for Ultra-Sound Transducers in BCD-SOI Technology*. Three changes were made for SKY130:

- the input pair is an nfet_01v8_lvt MOS pair, in place of the pMOS-npn composite pair of the original;
- the transimpedance stage and the follower use 5 V MOS devices (g5v0d10v5 and the native nfet_05v0_nvt), in place of the 50 V DMOS devices;
- the feedback resistors and the lead capacitors are on chip, in place of the original's external network.

Results
-------

The results table is in the README, with the row, limit, worst figure and corner of every row of the specification. Rows that are not met are listed in signoff/pending with their best figures.
