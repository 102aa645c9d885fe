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
     - high to wake, asynchronous, may be high while the rails rise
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

EN may be tied high, or be high while the rails rise, because a power-on reset holds the sequencer until both rails are valid (see Power-on reset). EN may fall only after a burst has ended, with the DAC held at its common mode VDD/2. While the driver sleeps, switches open the feedback network at its VREF and OUT ends, so the DAC's level does not reach OUT. The record of `make crossings` includes the asleep window with the DAC at 0 V.

Wake-up sequence
----------------

EN is synchronised by two flops, and BIAS_EN and CLAMP then rise together. While CLAMP is high, OUT is held on VREF and XMID on OUT through 5 V transmission gates. The level shifters ramp every switch gate over some 30 ns, so the switches' channel charge returns through the switch itself. After 24 clocks CLAMP falls and the loop takes over, and after 16 more READY rises. EN low or POR_N low resets every flop at once, and the wake then starts again from the later of the two rising, with the same count. The clock reaches the flops only through a kit and3 gated by EN and POR_N and a kit clock gate that closes at READY, so no logic switches while the driver sleeps or transmits.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after the last EN rise, or the release of POR_N
   * - BIAS_EN and CLAMP rise
     - 2 to 3 clocks, the synchroniser
   * - CLAMP falls
     - 24 clocks later
   * - READY rises
     - 16 clocks later, 2.12 us in the transmit bench at every corner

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

The same bench ramps both rails in 1 us and in 100 us, together and in either order. POR_N is released once in each case, never before both rails have passed their thresholds, and is not judged while VDD is under 0.6 V, where no CMOS level is defined. Every current of the block is a copy of a reference of some tens of nanoamperes, which lags a fast rail by a few microseconds. When the later rail rises in 1 us, POR_N is released 0.9 to 2.2 us after it has reached its level. The falling thresholds hold for rails that fall in about a millisecond or more. A faster fall can leave POR_N high until VDD is far below 0.6 V, so the power-on reset is no brown-out detector, and a supply dip must be followed by EN low.

For rails that rise in some tens of microseconds or more, POR_N is released, and READY rises 40 clocks later, while the rails are still under their operating minimum. Bursts must then wait until both rails are valid. In the powerup bench (VDD in 1 us, VDDH from 2 to 3 us, EN high, the whole driver with the sequencer through d_cosim), READY rises 1.9 us after both rails reach 99.9% at tt, with the bias currents and the cascode gate within 1% of their operating point.

Design
------

The transconductor is an nfet_01v8_lvt pair (300/1 each, 120 uA tail at tt) with push-pull output mirrors into node A. Its load and output mirrors are pfet_01v8_lvt 50/1.5, and its sinking pair is a cascoded nfet_01v8_lvt mirror (25/2 under 25/1 cascodes), so that both output copies see their diodes' drain voltages. Node A is held by a thin-oxide common-gate pair (nfet_01v8_lvt and pfet_01v8_lvt) that carries 20 uA standing current. A half-size replica sets their gates. Its lower diode is a thin nfet, so A sits near the gate of the sinking cascode, where the transconductor's two outputs see equal drains. An nfet_g5v0d10v5 cascode keeps VDDH off the thin nfet's drain. Unity pfet_g5v0d10v5 and nfet_g5v0d10v5 mirrors (100/2) rebuild each half-wave at XUP and XDN, the ends of the level-shift diode chain. The follower is 600 um of nfet_05v0_nvt as pull-up and 2.4 mm of pfet_g5v0d10v5 as pull-down in its own well on OUT. The diodes are a third of each output device.

The power-on reset compares the current of six 5 V pfets in series (gates on VSS) with a copy of the current of sixteen lvt pfets, which overtakes it near 1.2 V of VDD, because the 5 V pfet's threshold is near 1 V. Both move together over the corners. VDDH is compared with two 5 V pfet and two 5 V nfet thresholds. A second sink unit in each comparator while in reset gives the hysteresis, and Schmitt triggers with 5 V nfet inputs hold POR_N low while VDD is too low for the comparators.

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
