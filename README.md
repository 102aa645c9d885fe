# Sievra

Sievra is the linear transmit driver of one channel of a wearable ultrasound patch, on SKY130. It amplifies a 0.2 Vpp differential DAC waveform by 10 into a piezoelectric element (1 kohm parallel to 20 pF, each varied by 50%) that returns to a reference at half the 5 V rail, with second-harmonic distortion of at most -32 dBc for a 2 Vpp, 2 MHz Gaussian burst. It sleeps between frames with its output high-impedance and wakes within 3 us.

The amplifier is a class-B transimpedance driver after the BCD-SOI amplifier of the thesis *High Voltage Integrated Class-B Amplifier for Ultra-Sound Transducers in BCD-SOI Technology* (chapter 3). A 1.8 V transconductor on an nfet_01v8_lvt pair pushes its error current into node A, where thin-oxide common-gate devices take it. A 5 V cascode shields the thin nfet, and unity mirrors rebuild each half-wave at the high-impedance node X, where the node capacitance integrates it. A native nfet and pfet_g5v0d10v5 source follower, biased near threshold through level-shift diodes, drives the element. The feedback network is res_high_po on chip, with a cap_mim_m3_1 lead capacitor across each feedback resistor. A SystemVerilog sequencer wakes the bias, holds a clamp, releases it after a count and raises READY.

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

Every figure below comes from `signoff run signoff/sievra.toml` on this commit (the CI run), simulated on the schematic at the corners of the specification (tt; ss_cold and ss_hot at 1.62 V and 4.5 V; ff_hot at 1.98 V and 5.5 V). None comes from an extracted layout, because signoff/sievra.toml does not take the core's layout yet. The run still had the estimated wire loads in sievra_core, which have since left the schematic for the drawn core. Rows not met stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth, 2 Vpp | at least 3 MHz | 3.39 MHz | ss_cold, 500 ohm, 10 pF | met |
| HD2, 2 MHz burst, 2 Vpp on OUT | at most -32 dBc | -25.7 dBc | ss_cold, 500 ohm, 30 pF | missed (pending) |
| Loop phase margin at quiescence | at least 45 deg | 47.4 deg | ff_hot, 1.5 kohm, 30 pF | met |
| Wake-up to a settled, ready output | at most 3 us | 2.12 us | every corner | met |
| Output from VREF, asleep and waking | at most 50 mV | 79.6 mV | ss_cold, 1.5 kohm, 10 pF | missed (pending) |
| Enabled quiescent power | at most 1.8 mW | 1.51 mW | tt, 1 kohm, 20 pF | met |
| Power-down current, both rails | at most 2 uA | 0.47 uA | ff_hot, clock running | met |
| Burst gain at tt (function) | 17 to 23 dB | 19.44 dB | tt, 500 ohm, 10 pF | met |
| Burst gain at every corner | 17 to 23 dB | 18.60 dB | ss_hot, 500 ohm, 10 pF | met |
| Output from VREF, 8 mismatch samples | at most 50 mV | 50.4 mV | tt, sample 4 | missed (pending) |
| HD2, 8 mismatch samples | at most -32 dBc | -41.2 dBc | tt, sample 3 | met |
| Sequencer testbench failures | 0 | 0 | Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | met |
| Model against the extracted core | at most 10% | | | not built (pending) |
| Sequencer flow violations and slack | 0 and at least 0 ns | | | not built (pending) |
| HD2 at tt (stretch) | at most -40 dBc | -40.9 dBc | tt, 500 ohm, 30 pF | met |
| Bandwidth at 3 Vpp on 5.5 V (stretch) | at least 3 MHz | 5.91 MHz | tt, 500 ohm, 10 pF | met |

Only the last line of `signoff run`, SIGNOFF PASS, signs the design off. While rows stand in the pending list the run ends with SIGNOFF OPEN.

## Core layout

sievra_core (sievra_tia, sievra_follower and sievra_feedback) is drawn by `make layout` (layout/sievra_core.py, gdstk) into build/gds/sievra_core.gds. Every device group is a row of multi-finger units inside a tap ring, with a metal2 band for each net across the row and a metal3 track for each net in the channel on the left. The table at the top of the script holds the finger width, length and count of every group.

| Group | Devices | Arrangement |
|---|---|---|
| Pull-down, in its own n-well on OUT | XPD1 to XPD6, XDD1, XDD2, XSD, XSM | XPD1 XPD2 XDD1 XPD3 XPD4 XDD2 XPD5 XPD6, one centroid |
| Pull-up | XPU1 to XPU6, XDU1, XDU2, XSU | as the pull-down |
| Top mirror, n-well on VDDH | XTD, XTO, XRS, XSPP, XSNP | two rows of 10 um fingers, ABBA and swapped, dummies at the ends |
| Bottom mirror | XBD, XBO, XCAS, XSPN, XSNN | as the top mirror |
| Thin nfets | XRN, XRB, XCGN | one row |
| Thin pfets | XCGP on A, XRP on AREP | each in its own n-well |
| Feedback | R1 and R2 of both sides, 46 res_high_po units | one row, sides ABBA, an unmarked dummy strip at each end |
| Lead capacitors | XCFP, XCFN | side by side, equal |

The mirrors are drawn in 10 um fingers where the schematic gives 20 um (nf = 5), because five fingers a side cannot share one centroid. LVS compares the total width of parallel fingers, and the extracted netlist simulates the drawn fingers. `signoff run signoff/core.toml` checks DRC, LVS and the loop on the extracted core, and its two planted faults (a sleep switch's drain drawn on the wrong net, and a diode unit dropped from the follower's schematic) are caught by LVS.

![sievra_core layout](doc/sievra_core_layout.png)

## Use

```
make transmit   # the whole circuit at tt and 1 kohm, 20 pF; writes doc/transmit_tt.png
make test       # the Python tests, then the whole sign-off run (core, then driver)
make layout     # draws the core into build/gds/sievra_core.gds
make mismatch   # 300 mismatch samples of transmit at tt and ff_hot; writes doc/mismatch.csv
make crossings  # each block's shortest bench at the crossings; writes doc/crossings.csv
```

The targets build what they need: a Python venv (numpy, scipy, matplotlib, pytest, gdstk) in .venv, the sequencer's Icarus image and its Yosys netlist on kit cells in build/sequencer, and the core's GDS. `make layout-picture` redraws doc/sievra_core_layout.png from the GDS with gdstk and matplotlib, and `make sizing` writes the gm/ID tables into build/sizing. `make mismatch` and `make crossings` run outside CI and take about 40 and 15 minutes on 8 cores (JOBS sets the parallel runs).

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, Magic and netgen (through signoff), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the tops sievra_analog and sievra |
| rtl/ | the sequencer, its Icarus build and its Yosys synthesis |
| tb/ | the sequencer's self-checking and reset testbenches |
| benches/ | ngspice decks of the sign-off rows and their Python post-processing |
| measure/ | measurement package (HD2, gain, -3 dB point, settling, excursion) |
| layout/ | the core's gdstk drawing script and its picture |
| sizing/ | gm/ID sweeps and the lookup used for the sizes in circuits/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults and generated stimulus |
| doc/ | datasheet, design review and design notes |
