powerup: both rails rise with EN tied high, VDD first, and the driver wakes from its power-on reset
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

.option method=gear

.control
set num_threads=1
save v(vdd) v(vddh) v(clk) v(xdut.por_n) v(xdut.bias_en) v(xdut.clamp) v(ready) v(xdut.xana.vcasn) i(vsn) i(vsp)
tran 1n 8u 0 2.5n
let unit = -i(vsn)
let unit_h = -i(vsp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.txt v(vdd) v(vddh) v(clk) v(xdut.por_n) v(xdut.bias_en) v(xdut.clamp) v(ready) unit unit_h v(xdut.xana.vcasn)
.endc
.end
