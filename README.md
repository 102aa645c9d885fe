# Sievra

Sievra is the linear transmit driver of one channel of a wearable ultrasound patch, on SKY130. It amplifies a 0.2 Vpp differential DAC waveform by 10 into a piezoelectric element (1 kohm parallel to 20 pF, each varied by 50%) that returns to a reference at half the 5 V rail, with second-harmonic distortion of at most -32 dBc for a 2 Vpp, 2 MHz Gaussian burst. It sleeps between frames with its output high-impedance and wakes within 3 us. An input INV sends the next frame inverted, so that a burst and its inverse, sent in two frames, cancel the driver's second harmonic in their difference. On the extracted core it reaches -40.6 dBc at tt and -38.5 dBc at worst, a 2 Vpp bandwidth of 4.31 MHz at worst, 1.70 mW enabled and 1.21 uA asleep, READY 2.13 us after EN, and -72.1 dBc of second harmonic in the difference of a straight and an inverted frame at worst (`make signoff`, CI's run of 2026-12-23).

The amplifier is a class-B transimpedance driver after the BCD-SOI amplifier of the thesis *High Voltage Integrated Class-B Amplifier for Ultra-Sound Transducers in BCD-SOI Technology* (chapter 3). A 1.8 V transconductor on an nfet_01v8_lvt pair pushes its error current into node A, where thin-oxide common-gate devices take it. A 5 V cascode shields the thin nfet, and unity mirrors rebuild each half-wave at the high-impedance node X, where the node capacitance integrates it. A native nfet and pfet_g5v0d10v5 source follower, biased near threshold through level-shift diodes, drives the element. The feedback network is res_high_po on chip, with a cap_mim_m3_1 lead capacitor across each feedback resistor. Four 5 V switches ahead of R1 exchange INP and INN while INV_Q is high. A SystemVerilog sequencer wakes the bias, holds a clamp, loads INV_Q from INV, releases the clamp after a count and raises READY. When EN falls it closes the clamp before the bias stops and opens it once the core has wound down, and a power-on reset holds it until both rails are valid. The Verilog-A model of the driver (model/sievra.va) is fitted to block simulations of the extracted core and runs the long sweeps. The [datasheet](doc/datasheet.rst) is the reference manual of the IP.

```
       +-----+     R1                       R2 (CF)
 INP --|     |-----/\/\---+---------------/\/\/\----------- VREF
       |     |            |
       |     |         +--+--+   A   +------+  5 V  +---------+  X  +----------+
       |swap |         | gm  |------>| CG   |------>| unity   |---->| follower |---+--- OUT
       |     |         +--+--+ 1.8 V | pair |cascode| mirrors |     +----------+   |
       |     |            |          +------+       +---------+                    |
 INN --|     |-----/\/\---+---------------/\/\/\-----------------------------------+
       +--+--+     R1                       R2 (CF)
          INV_Q

 EN, CLK, INV --> sequencer --> BIAS_EN, CLAMP, INV_Q --> level shifters --> bias, clamp, exchange;  READY
```

OUT - VREF = 10 (INP - INN) in a straight frame and -10 (INP - INN) in an inverted one, with R1 = 9.5 kohm plus the 500 ohm DAC source and R2 = 99.75 kohm.

![transmit bench at tt](doc/transmit_tt.png)

The plot is the transmit bench at tt, 1 kohm and 20 pF, with the core as extracted from its layout, made by `make transmit`: the driver sleeps, wakes with a 30 ns EN-low pulse in its first count, sends a 2 MHz Gaussian burst and sleeps again.

## Results

Every figure below comes from `make signoff` as CI ran it on a clean clone of commit 006b8ad on 2026-12-24: `signoff run signoff/core.toml`, then `signoff run signoff/sievra.toml` at the corners of the specification (tt; ss_cold and ss_hot at 1.62 V and 4.5 V; ff_hot at 1.98 V and 5.5 V). sievra_core is simulated as extracted from its layout (Magic, capacitance only) and the other blocks (bias, transconductor, clamp, level shifters, and the sequencer as kit cells or through d_cosim) as schematics with estimated wire loads. The tool prints such mixed runs as "on the schematic". Rows not met stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth, 2 Vpp | at least 3 MHz | 4.31 MHz | ss_hot, 500 ohm, 10 pF | met |
| HD2, 2 MHz burst, 2 Vpp on OUT | at most -32 dBc | -38.5 dBc | ss_cold, 1.5 kohm, 30 pF | met |
| Loop phase margin at quiescence | at least 45 deg | 52.3 deg | ff_hot, 1.5 kohm, 30 pF | met |
| Wake-up to a settled, ready output | at most 3 us | 2.13 us | every corner | met |
| Output from VREF, asleep and waking | at most 50 mV | 12.6 mV | ff_hot, 1.5 kohm, 10 pF | met |
| Enabled quiescent power | at most 1.8 mW | 1.70 mW | tt, 1 kohm, 20 pF | met |
| Power-down current, both rails | at most 2 uA | 1.21 uA | ff_hot, clock running, with the power-on reset | met |
| Burst gain at tt (function) | 17 to 23 dB | 19.67 dB | tt, 500 ohm, 10 pF | met |
| Burst gain at every corner | 17 to 23 dB | 19.31 dB | ss_hot, 500 ohm, 10 pF | met |
| Output from VREF, 8 mismatch samples | at most 50 mV | 25.5 mV | tt, sample 7 | met |
| HD2, 8 mismatch samples | at most -32 dBc | -40.6 dBc | tt, sample 7 | met |
| Sequencer testbench failures | 0 | 0 | Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | met |
| Verilog-A model against the extracted core, 2 Vpp bandwidth | at most 10% | 0.88% (7.09 against 7.16 MHz) | tt, 1 kohm, 20 pF | met |
| Sequencer flow violations | 0 | 0 | detailed routing and KLayout DRC | met |
| Sequencer slack, setup and hold, 5% derate | at least 0 ns | 0.205 ns | fast corner, hold | met |
| HD2 at tt (stretch) | at most -40 dBc | -40.6 dBc | tt, 500 ohm, 30 pF | met |
| Bandwidth at 3 Vpp on 5.5 V (stretch) | at least 3 MHz | 5.98 MHz | tt, 500 ohm, 10 pF | met |
| Core phase margin (signoff/core.toml) | at least 45 deg | 52.3 deg | ff_hot, 1.5 kohm, 30 pF | met |

The project's own rows in signoff/sievra.toml hold as well in the same run, among them the power-on reset's (por and powerup benches, described in the datasheet). The bias settles within 0.47 us of BIAS_EN (ss_hot), the transconductor's gm is at least 1.05 mS (ss_hot), and node A stays at least 0.42 V under VDD (ss_cold) and 0.88 V over VSS (ff_hot). The lowest phase margin over the swing is 49.7 deg, and into a Butterworth-Van Dyke element with C0 of 30 pF it is 45.9 deg (ff_hot). On the schematic the element's margin is 42.5 deg, which stands in signoff/pending. The clamp holds the sleep entry within 3.08 mV, and its release moves OUT by at most 4.14 mV from its level at READY (row release_kick, ff_hot, 1.5 kohm, 10 pF). The thin-oxide devices that the probe reads (benches/thin_oxide.ctl: the common-gate pair and its replica, the input pair and its sourcing copy, and the bias devices XNP and XCN under 5 V devices) see at most 1.93 V (ss_cold, quiescent and at wake). The probe leaves out every device whose terminals are all VDD-domain nodes. Of those, the bias block's start-up nfet XSUK fails the thin-oxide rows' limit: it exceeds 1.98 V from gate to drain for some nanoseconds at each wake at tt and at ff_hot. The others, those of the power-on reset among them, are not probed. With VDDH up 4 us before VDD rises, every level shifter reads asleep at every corner, VIP and VIN stay within 0.99 V and the probed thin-oxide devices within 1.85 V (ff_hot). The sum of the two polarities' DC gains is under -185 dB of either at every corner (row exchange_balance, limit -40 dB), which is as equal as the simulator resolves. Asleep with INV_Q high the driver draws 1.28 uA, and with INV toggling at 10 MHz while it sleeps 1.65 uA (ff_hot, limit 2 uA). signoff/core.toml passes DRC and LVS on the drawn core (119,396 um2, 2.73 pF of extracted wiring capacitance) and catches its three planted faults, and signoff/sievra.toml catches its seven. The kit's KLayout deck has no rule for where hvi may lie against diffusion, so `make layout-rules` runs layout/hvi_rules.drc (hvdifftap.21 to .23 of the SKY130 periphery rules) on the drawn core as part of `make test`; it finds no marker.

The inverted-burst mode has rows of its own on the inverted bench, which runs the whole driver through a straight and an inverted frame of the 2 MHz burst in one transient, on 500 ohm with 30 pF and on 1.5 kohm with 10 pF at every corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| HD2 of the inverted frame | at most -32 dBc | -38.1 dBc | ss_cold, 500 ohm, 30 pF | met |
| Second harmonic of the two frames' difference, against its fundamental | at most -60 dBc | -72.1 dBc | ss_hot, 500 ohm, 30 pF | met |
| Fundamental of the two frames' sum, against one frame's | at most -40 dB | -72.7 dB | ss_cold, 500 ohm, 30 pF | met |
| Output from VREF over both frames, asleep and waking | at most 50 mV | 12.6 mV | ff_hot, 1.5 kohm, 10 pF | met |
| Wake of either frame | at most 3 us | 2.11 us | every corner | met |

`make inverted` runs the same bench on all four loads at every corner into [doc/inverted.csv](doc/inverted.csv), with the same worst figures. The straight frame's HD2 there is within 0.12 dB of the inverted frame's at every corner and load.

The design targets still missed (the loop and element margins on the schematic, HD2 at tt against -42 dBc, the hold at 4.5 sigma of the offset), the thin-oxide lift with the DAC at 0 V asleep, the start-up nfet's excursion at wake, the transconductor's own configuration and the views for a chip's top level stand in signoff/pending with their records.

Four records are made outside CI on the same netlists, each from the present design, with the core extracted and the other blocks as schematics. `make mismatch` ran 300 samples of the transmit bench at tt and at ff_hot, on 1 kohm with 20 pF and on 1.5 kohm with 10 pF, into [doc/mismatch.csv](doc/mismatch.csv). Every one of the 1,200 samples stays within the 50 mV limit, with 34.5 mV at worst (tt, 1 kohm, 20 pF). The hold at 4.5 sigma is the mean offset at READY, plus 4.5 times its sigma, plus the largest excess of ref_error over the offset in any sample, against 50 mV:

| Corner, load | Mean at READY | Sigma | Largest excess | Hold at 4.5 sigma |
|---|---|---|---|---|
| tt, 1 kohm, 20 pF | 3.97 mV | 9.69 mV | 5.47 mV | 53.0 mV |
| ff_hot, 1 kohm, 20 pF | 1.57 mV | 9.10 mV | 8.15 mV | 50.7 mV |
| tt, 1.5 kohm, 10 pF | 3.97 mV | 9.69 mV | 8.49 mV | 56.1 mV |
| ff_hot, 1.5 kohm, 10 pF | 1.57 mV | 9.10 mV | 12.67 mV | 55.2 mV |

The hold at 4.5 sigma is over 50 mV at each, so the design target stands in signoff/pending (offset_sigma_target). `make inverted` is described above. `make crossings` ran each block's shortest bench (por for the power-on reset) at ss 0 C, at ff 85 C on the low supplies, with the passives against the transistors, and with the DAC at 0 V while asleep, into [doc/crossings.csv](doc/crossings.csv). Every binding row holds there but thin_oxide_wake with the DAC at 0 V asleep at ff_hot, where the input pair's drains reach 2.15 V at wake (in signoff/pending). The thin-oxide rows come within 7 mV of their 1.98 V at ss_cold with the passives low (1.973 V quiescent). The tt-only rows miss at those crossings as expected: quiescent power is 1.90 mW at ff, 85 C with the passives high, and the HD2 stretch row reaches -36.7 dBc there. `make loop-views` ran the loop bench on the core's schematic and on its extracted layout at every corner and load into [doc/loop_views.csv](doc/loop_views.csv). At ff_hot, 1.5 kohm, 30 pF the margin is 50.7 deg at quiescence and 47.2 deg over the swing on the schematic, and 52.3 and 49.7 deg extracted. The two views differ by at most 3.09 deg (ss_hot, 500 ohm, 10 pF). The rows added with the mode and the clamp were also run once on the schematic at their worst corner and load (`signoff sim ... --schematic`): release_kick gives 3.56 mV against 4.14 extracted (ff_hot, 1.5 kohm, 10 pF), and the inverted bench at ss_hot, 500 ohm, 30 pF gives -72.97 dBc for the difference's second harmonic against -72.14 extracted. The same transmit run on the schematic gives 24.2 mV for the output's excursion at the wake edge, against 12.6 mV extracted, still within the 50 mV limit.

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

The follower halves face each other across XMID, with their gates outwards towards the node-X networks and the mirrors that drive them, so that both networks have the same feed. Each chain's first unit lies next to its node's gate band, so the node's own wire ends at that unit's head and the rest of the chain and the capacitor lie behind it. The follower's bands lie outside its rings, so no node-X band crosses the well on OUT. The mirrors are drawn in 7 um fingers where the schematic gives 14 um (w = 70 um, nf = 5), because five fingers a side cannot share one centroid. LVS compares the total width of parallel fingers and drops the shorted dummies, and the extracted netlist simulates the drawn fingers. `signoff run signoff/core.toml` checks DRC, LVS and the loop on the extracted core, whose lowest phase margin is 52.3 deg (ff_hot, 1.5 kohm, 30 pF, CI's run of commit 006b8ad on 2026-12-24), and runs three planted faults. LVS catches the sleep switch's drain drawn on the wrong net. LVS also catches a diode unit dropped from the follower's schematic. The third, hvi drawn only to a p+ ring's implant, is caught by `make layout-rules` (hvdifftap.22).

![sievra_core layout](doc/sievra_core_layout.png)

## Use

```
make transmit   # the whole circuit at tt and 1 kohm, 20 pF; writes doc/transmit_tt.png
make test       # the Python tests, the core's hvi rules, then the whole sign-off run (core, then driver)
make layout     # draws the core into build/gds/sievra_core.gds
make layout-rules # layout/hvi_rules.drc on the drawn core, with KLayout
make mismatch   # 300 mismatch samples of transmit at tt and ff_hot, two loads; writes doc/mismatch.csv
make crossings  # each block's shortest bench at the crossings; writes doc/crossings.csv
make loop-views # the loop bench on the core's schematic and its extracted layout; writes doc/loop_views.csv
make inverted   # the inverted bench at every corner on all four loads; writes doc/inverted.csv
make model-sweeps     # the model bench at tt, then HD2, burst spectra and the inverted pair against frequency on the model
make response-picture # doc/response.png from a bandwidth sweep of its own to 20 MHz
make flow       # the sequencer through the OpenROAD flow into build/flow, with its violations and slack
```

The targets build what they need: a Python venv (numpy, scipy, matplotlib, pytest, gdstk) in .venv, the sequencer's Icarus image and its Yosys netlist on kit cells in build/sequencer, and the core's GDS. `make layout-picture` redraws doc/sievra_core_layout.png from the GDS with gdstk and matplotlib, and `make sizing` writes the gm/ID tables into build/sizing. `make flow` runs flow/run.sh, which places and routes the sequencer on sky130hd with the stock OpenROAD-flow-scripts flow and times it at the slow and fast corners (about a minute and a half on two cores, NUM_CORES sets them). The sign-off run builds it through the bench flow. `make mismatch`, `make crossings`, `make loop-views` and `make inverted` run outside CI (JOBS sets the parallel runs). `make mismatch` simulates 1,200 transients and took about two hours with 7 parallel runs; the others take minutes.

CI (`.ci/run`, which calls `make test`, with CI=true) took 13 minutes 53 seconds on a clean clone of commit 7284afb beside the locked limits, on an 8-core machine on 2026-12-24, with an empty HOME and nothing else running, and 80 CPU-minutes in all: about 26 seconds of Python tests, a few seconds of layout/hvi_rules.drc, then the core's and the driver's sign-off runs, both SIGNOFF PASS with the lock check run. The driver's rows took 9 minutes 26 seconds of it and its seven planted faults 2 minutes 43 seconds. Earlier runs of the same circuits took 15 minutes 25 seconds (commit 05e626c) and 19 minutes 14 seconds (006b8ad) that day, when the hd2 bench at tt, 1 kohm, 20 pF took from 31 to 44 seconds in three runs on each of 006b8ad and ce761b9, and 13 minutes 13 seconds (1cfc831), 13 minutes 1 second (02b4548), 14 minutes 24 seconds (643d666) and 15 minutes 40 seconds (37a9231) before.

The project needs these tools on the machine: ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, Yosys, Magic and netgen (through signoff), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, KLayout (also for layout/hvi_rules.drc), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.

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
