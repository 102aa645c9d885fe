# Sievra

Sievra is the linear transmit driver of one channel of a wearable ultrasound patch, on SKY130. It amplifies a 0.2 Vpp differential DAC waveform by 10 into a piezoelectric element (1 kohm parallel to 20 pF, each varied by 50%) that returns to a reference at half the 5 V rail, with second-harmonic distortion of at most -32 dBc for a 2 Vpp, 2 MHz Gaussian burst. It sleeps between frames with its output high-impedance and wakes within 3 us. On the extracted core it reaches -40.6 dBc at tt and -38.5 dBc at worst, a 2 Vpp bandwidth of 4.31 MHz at worst, 1.70 mW enabled and 1.27 uA asleep, and READY 2.13 us after EN.

The amplifier is a class-B transimpedance driver after the BCD-SOI amplifier of the thesis *High Voltage Integrated Class-B Amplifier for Ultra-Sound Transducers in BCD-SOI Technology* (chapter 3). A 1.8 V transconductor on an nfet_01v8_lvt pair pushes its error current into node A, where thin-oxide common-gate devices take it. A 5 V cascode shields the thin nfet, and unity mirrors rebuild each half-wave at the high-impedance node X, where the node capacitance integrates it. A native nfet and pfet_g5v0d10v5 source follower, biased near threshold through level-shift diodes, drives the element. The feedback network is res_high_po on chip, with a cap_mim_m3_1 lead capacitor across each feedback resistor. A SystemVerilog sequencer wakes the bias, holds a clamp, releases it after a count and raises READY. When EN falls it closes the clamp before the bias stops and opens it once the core has wound down, and a power-on reset holds it until both rails are valid. The Verilog-A model of the driver (model/sievra.va) is fitted to block simulations of the extracted core and runs the long sweeps. The [datasheet](doc/datasheet.rst) is the reference manual of the IP.

```
           R1                       R2 (CF)
 INP ------/\/\---+---------------/\/\/\----------- VREF
                  |
               +--+--+   A   +------+  5 V  +---------+  X  +----------+
               | gm  |------>| CG   |------>| unity   |---->| follower |---+--- OUT
               +--+--+ 1.8 V | pair |cascode| mirrors |     +----------+   |
                  |          +------+       +---------+                    |
 INN ------/\/\---+---------------/\/\/\-----------------------------------+
           R1                       R2 (CF)

 EN, CLK --> sequencer --> BIAS_EN, CLAMP --> level shifters --> bias, clamp;  READY
```

OUT - VREF = 10 (INP - INN) with R1 = 9.5 kohm plus the 500 ohm DAC source and R2 = 99.75 kohm.

![transmit bench at tt](doc/transmit_tt.png)

The plot is the transmit bench at tt, 1 kohm and 20 pF, with the core as extracted from its layout, made by `make transmit`: the driver sleeps, wakes with a 30 ns EN-low pulse in its first count, sends a 2 MHz Gaussian burst and sleeps again.

## Results

Every figure below comes from `make signoff`, the run that CI makes: `signoff run signoff/core.toml`, then `signoff run signoff/sievra.toml` at the corners of the specification (tt; ss_cold and ss_hot at 1.62 V and 4.5 V; ff_hot at 1.98 V and 5.5 V). sievra_core is simulated as extracted from its layout (Magic, capacitance only) and the other blocks (bias, transconductor, clamp, level shifters, and the sequencer as kit cells or through d_cosim) as schematics with estimated wire loads. The tool prints such mixed runs as "on the schematic". Rows not met stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth, 2 Vpp | at least 3 MHz | 4.31 MHz | ss_hot, 500 ohm, 10 pF | met |
| HD2, 2 MHz burst, 2 Vpp on OUT | at most -32 dBc | -38.5 dBc | ss_cold, 1.5 kohm, 30 pF | met |
| Loop phase margin at quiescence | at least 45 deg | 52.4 deg | ff_hot, 1.5 kohm, 30 pF | met |
| Wake-up to a settled, ready output | at most 3 us | 2.13 us | every corner | met |
| Output from VREF, asleep and waking | at most 50 mV | 16.5 mV | tt, 1.5 kohm, 10 pF | met |
| Enabled quiescent power | at most 1.8 mW | 1.70 mW | tt, 1 kohm, 20 pF | met |
| Power-down current, both rails | at most 2 uA | 1.27 uA | ff_hot, clock running, with the power-on reset | met |
| Burst gain at tt (function) | 17 to 23 dB | 19.69 dB | tt, 500 ohm, 10 pF | met |
| Burst gain at every corner | 17 to 23 dB | 19.33 dB | ss_hot, 500 ohm, 10 pF | met |
| Output from VREF, 8 mismatch samples | at most 50 mV | 30.5 mV | tt, sample 4 | met |
| HD2, 8 mismatch samples | at most -32 dBc | -39.4 dBc | tt, sample 4 | met |
| Sequencer testbench failures | 0 | 0 | Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | met |
| Verilog-A model against the extracted core, 2 Vpp bandwidth | at most 10% | 0.76% (7.10 against 7.15 MHz) | tt, 1 kohm, 20 pF | met |
| Sequencer flow violations | 0 | 0 | detailed routing and KLayout DRC | met |
| Sequencer slack, setup and hold, 5% derate | at least 0 ns | 0.207 ns | fast corner, hold | met |
| HD2 at tt (stretch) | at most -40 dBc | -40.6 dBc | tt, 500 ohm, 30 pF | met |
| Bandwidth at 3 Vpp on 5.5 V (stretch) | at least 3 MHz | 5.98 MHz | tt, 500 ohm, 10 pF | met |
| Core phase margin (signoff/core.toml) | at least 45 deg | 52.4 deg | ff_hot, 1.5 kohm, 30 pF | met |

The project's own rows, in signoff/sievra.toml, hold as well, among them the power-on reset's (por and powerup benches, described in the datasheet): the bias settles within 0.47 us of BIAS_EN (ss_hot), the transconductor's gm is at least 1.04 mS (ss_hot), and node A stays at least 0.42 V under VDD (ss_cold) and 0.88 V over VSS (ff_hot). The lowest phase margin over the swing is 49.8 deg, and into a Butterworth-Van Dyke element with C0 of 30 pF 45.9 deg (ff_hot), 42.6 deg on the schematic, which stands in signoff/pending. The clamp holds the sleep entry within 4.03 mV, and no thin-oxide device sees more than 1.93 V (ss_cold, at wake). signoff/core.toml passes DRC and LVS on the drawn core (119,290 um2, 2.73 pF of extracted wiring capacitance) and its planted fault. The design targets still missed (the loop and element margins on the schematic, HD2 at tt against -42 dBc, the offset's sigma) and the thin-oxide lift with the DAC at 0 V asleep stand in signoff/pending with their records.

Three records are made outside CI on the same netlists. `make mismatch` ran 300 samples of the transmit bench at tt and at ff_hot (1 kohm, 20 pF) into [doc/mismatch.csv](doc/mismatch.csv): every sample stays within 50 mV, with 39.0 mV at worst (tt), and OUT - VREF at READY has a sigma of 9.20 mV at tt and 8.74 mV at ff_hot. `make crossings` ran each block's shortest bench (por for the power-on reset) at ss 0 C, at ff 85 C on the low supplies, with the passives against the transistors, and with the DAC at 0 V while asleep, into [doc/crossings.csv](doc/crossings.csv). Every binding row holds there but thin_oxide_wake with the DAC at 0 V asleep at ff_hot, where the input pair's drains reach 2.14 V at wake (in signoff/pending). The tt-only rows miss at those crossings as expected (quiescent power is 1.90 mW at ff, 85 C with the passives high, and the HD2 stretch row reaches -36.7 dBc). `make loop-views` ran the loop bench on the core's schematic and on its extracted layout at every corner and load into [doc/loop_views.csv](doc/loop_views.csv). At ff_hot, 1.5 kohm, 30 pF the margin is 50.8 deg at quiescence and 47.2 deg over the swing on the schematic, and 52.4 and 49.8 deg extracted.

Only the last line of `signoff run`, SIGNOFF PASS, signs the design off. A row of signoff/pending that names a check of the run makes it end with SIGNOFF OPEN instead. The design targets still missed and the parts not built yet stand there under keys of the project's own, which CI prints ahead of the run.

## Core layout

sievra_core (sievra_tia, sievra_follower and sievra_feedback) is drawn by `make layout` (layout/sievra_core.py, gdstk) into build/gds/sievra_core.gds, 247 by 484 um. Every device group is a row of multi-finger units inside its tap rings. Gate bands run below a row and source/drain bands above it, beside the devices rather than over them, and each band reaches from the channel on the left only as far as the last unit that uses it. The channel holds one metal3 track for each net, ordered by net class: feedback inputs, the lead capacitors' nets, supplies, bias and control, then node X nearest the groups. The table at the top of the script holds every size (finger width, length and count of each group, follower, resistor and node-X chain unit counts, resistor and capacitor sides), and the drawing follows from it.

| Group, bottom to top | Devices | Arrangement |
|---|---|---|
| Bottom mirror | XBD, XBO | two rows of 7 um fingers at L = 1.4 um, ABBA and swapped, a dummy at each end |
| Node-X network on XDN | XRXD1 to XRXD8, XCXD | eight res_high_po strips across the row with a dummy strip at each end, in a p+ ring on VSS, XRXD1 next to the pull-down's gate band, XCXD beside the chain |
| Pull-down, in its own n-well on OUT | XPD1 to XPD6, XDD1, XDD2, XSD, XSM | XSD XSM, then dummy XPD1 XPD2 XDD1 XPD3 XPD4 XDD2 XPD5 XPD6 dummy on one centroid, pulls in 20 um fingers and diodes in 17 um; n+ ring on OUT, grounded p+ ring around the well |
| Pull-up, upside down | XPU1 to XPU6, XDU1, XDU2, XSU | XSU, then as the pull-down; p+ ring on VSS, n-well ring on VDDH around it |
| Node-X network on XUP | XRXU1 to XRXU8, XCXU | mirror image of the network on XDN |
| Top mirror, n-well on VDDH | XTD, XTO, XRS | as the bottom mirror, XRS in a third row |
| Cascode | XCAS | one row |
| Thin nfets | XRN, XRB, XCGN | one row |
| Thin pfets | XCGP on A, XRP on AREP | each in its own n-well |
| Network switches | XSPN, XSNN; XSPP, XSNP | nfets on VSS, pfets in an n-well on VDDH |
| Feedback | R1 and R2 of both sides, 46 res_high_po units | R2 ABBA, R1P R1N R1N R1P, R2 ABBA, an unmarked dummy strip at each end |
| Lead capacitors | XCFP, XCFN | 10 by 10 um at the top of the channel, each on the ends of its own two tracks, mirror images |

The follower halves face each other across XMID, with their gates outwards towards the node-X networks and the mirrors that drive them, so that both networks have the same feed. Each chain's first unit lies next to its node's gate band, so the node's own wire ends at that unit's head and the rest of the chain and the capacitor lie behind it. The follower's bands lie outside its rings, so no node-X band crosses the well on OUT. The mirrors are drawn in 7 um fingers where the schematic gives 14 um (w = 70 um, nf = 5), because five fingers a side cannot share one centroid. LVS compares the total width of parallel fingers and drops the shorted dummies, and the extracted netlist simulates the drawn fingers. `signoff run signoff/core.toml` checks DRC, LVS and the loop on the extracted core, whose lowest phase margin is 57.6 deg (ff_hot, 1.5 kohm, 30 pF), and runs two planted faults. LVS catches the sleep switch's drain drawn on the wrong net. LVS also catches the other fault, a diode unit dropped from the follower's schematic.

![sievra_core layout](doc/sievra_core_layout.png)

## Use

```
make transmit   # the whole circuit at tt and 1 kohm, 20 pF; writes doc/transmit_tt.png
make test       # the Python tests, then the whole sign-off run (core, then driver)
make layout     # draws the core into build/gds/sievra_core.gds
make mismatch   # 300 mismatch samples of transmit at tt and ff_hot; writes doc/mismatch.csv
make crossings  # each block's shortest bench at the crossings; writes doc/crossings.csv
make loop-views # the loop bench on the core's schematic and its extracted layout; writes doc/loop_views.csv
make model-sweeps     # the model bench at tt, then HD2 against frequency and burst spectra on the model
make response-picture # doc/response.png from the bandwidth runs of make signoff
make flow       # the sequencer through the OpenROAD flow into build/flow, with its violations and slack
```

The targets build what they need: a Python venv (numpy, scipy, matplotlib, pytest, gdstk) in .venv, the sequencer's Icarus image and its Yosys netlist on kit cells in build/sequencer, and the core's GDS. `make layout-picture` redraws doc/sievra_core_layout.png from the GDS with gdstk and matplotlib, and `make sizing` writes the gm/ID tables into build/sizing. `make flow` runs flow/run.sh, which places and routes the sequencer on sky130hd with the stock OpenROAD-flow-scripts flow and times it at the slow and fast corners (about a minute and a half on two cores, NUM_CORES sets them). The sign-off run builds it through the bench flow. `make mismatch`, `make crossings` and `make loop-views` run outside CI and take about an hour on 7 cores, half an hour on 3 and 15 minutes on 1 (JOBS sets the parallel runs).

The project needs these tools on the machine: ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, Yosys, Magic and netgen (through signoff), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the tops sievra_analog and sievra |
| rtl/ | the sequencer, its Icarus build and its Yosys synthesis |
| flow/ | the sequencer's OpenROAD flow: script, config.mk, SDC and per-corner timing |
| tb/ | the sequencer's self-checking and reset testbenches |
| benches/ | ngspice decks of the sign-off rows and their Python post-processing |
| measure/ | measurement package (HD2, gain, -3 dB point, settling, excursion) |
| layout/ | the core's gdstk drawing script and its picture |
| sizing/ | gm/ID sweeps and the lookup used for the sizes in circuits/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults and generated stimulus |
| model/ | the Verilog-A model of the driver (OpenVAF) |
| doc/ | datasheet, design review and design notes |
