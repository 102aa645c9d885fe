powerup: both rails rise with EN tied high, VDD first, and the driver wakes from its power-on reset; a second copy sees VDDH first
.include $ROOT/circuits/sievra_analog.sp
.include $ROOT/circuits/sievra.sp
.include $ROOT/circuits/sievra_sequencer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* VDD rises in 1 us, VDDH from 2 us to 3 us; the element returns to half of VDDH
VDD VDD 0 PWL(0 0 1u {vdd})
VDDH VDDH 0 PWL(0 0 2u 0 3u {vddh})
BREF VREF 0 V=V(VDDH)/2
RL OUT VREF {rload}
CL OUT VREF {cload}

* EN and the 20 MHz clock are driven from VDD, 2 ns edges through 50 ohm
BEN ENS 0 V=V(VDD)
REN ENS EN 50
VCLK CLKU 0 PULSE(0 1 0 2n 2n 23n 50n)
BCLK CLKS 0 V=V(VDD)*V(CLKU)
RCLK CLKS CLK 50

* DAC at its common mode, powered from VDD
BDACP DP 0 V=V(VDD)/2
BDACN DN 0 V=V(VDD)/2
RDACP DP INP 500
RDACN DN INN 500

VINV INV 0 0
XDUT VDD VDDH 0 INP INN VREF OUT EN CLK INV READY sievra
CREADY READY 0 5f

* one more unit of each bias mirror as a current probe, as in the startup bench
XSN SN xdut.xana.vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
VSN SN 0 0.5
XSP SP xdut.xana.vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
VSP VDDH SP 1.5

* VDDH first
* A second copy of the analog blocks on rails of its own: VDDH in 1 us and VDD 5 us
* later. Only one sequencer can run in a deck, so the copy's logic inputs come from the
* sequencer's output buffers at the level that its power-on reset holds.
VDDHF VDDH_FIRST 0 PWL(0 0 1u {vddh})
VDDL VDD_LATE 0 PWL(0 0 5u 0 6u {vdd})
BREFF VREF_FIRST 0 V=V(VDDH_FIRST)/2
RLF OUT_FIRST VREF_FIRST {rload}
CLF OUT_FIRST VREF_FIRST {cload}
BDACPF DPF 0 V=V(VDD_LATE)/2
BDACNF DNF 0 V=V(VDD_LATE)/2
RDACPF DPF INP_FIRST 500
RDACNF DNF INN_FIRST 500
XBIASF 0 0 0 VDD_LATE VDD_LATE BIAS_EN_FIRST sky130_fd_sc_hd__buf_2
XCLAMPF 0 0 0 VDD_LATE VDD_LATE CLAMP_FIRST sky130_fd_sc_hd__buf_2
XINVQF 0 0 0 VDD_LATE VDD_LATE INV_Q_FIRST sky130_fd_sc_hd__buf_2
XFIRST VDD_LATE VDDH_FIRST 0 INP_FIRST INN_FIRST VREF_FIRST OUT_FIRST BIAS_EN_FIRST CLAMP_FIRST INV_Q_FIRST sievra_analog

.option method=gear

.control
set num_threads=1
save v(vdd) v(vddh) v(clk) v(xdut.por_n) v(xdut.bias_en) v(xdut.clamp) v(ready) v(xdut.xana.vcasn) i(vsn) i(vsp)
save v(vddh_first) v(vdd_late) v(xfirst.vip) v(xfirst.vin)
save v(xfirst.bias_en_h) v(xfirst.bias_enb_h) v(xfirst.clamp_h) v(xfirst.clampb_h) v(xfirst.inv_h) v(xfirst.invb_h)
set ana = xfirst
set thin_vdd = vdd_late
.include $ROOT/benches/thin_oxide_save.ctl
tran 1n 8u 0 2.5n
* thin-oxide terminal voltages of the copy that sees VDDH first
.include $ROOT/benches/thin_oxide.ctl
let unit = -i(vsn)
let unit_h = -i(vsp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.txt v(vdd) v(vddh) v(clk) v(xdut.por_n) v(xdut.bias_en) v(xdut.clamp) v(ready) unit unit_h v(xdut.xana.vcasn)
wrdata powerup_first.txt v(vddh_first) v(vdd_late) v(xfirst.vip) v(xfirst.vin) v(xfirst.bias_en_h) v(xfirst.bias_enb_h)
+ v(xfirst.clamp_h) v(xfirst.clampb_h) v(xfirst.inv_h) v(xfirst.invb_h)
.endc
.end
