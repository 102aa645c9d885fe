transmit: asleep, wake with a runt enable, a 2 MHz burst at gain 10, sleep entry
.param amp=0.2 burst_delay=4u
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/clock.inc
.include $ROOT/tests/cases/burst_2mhz.inc
.include $ROOT/circuits/sievra_analog.sp
.include $ROOT/circuits/sievra.sp
.include $ROOT/circuits/sievra_sequencer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* EN rises at 1 us, drops for 30 ns across a clock edge in the first count,
* falls 0.5 us after the burst, clear of the clock's edges
VENS ENS 0 PWL(0 0 1u 0 1.002u {vdd} 1.49u {vdd} 1.492u 0 1.52u 0 1.522u {vdd} 10.49u {vdd} 10.492u 0)
REN ENS EN 50
VINV INV 0 0
XDUT VDD VDDH 0 INP INN VREF OUT EN CLK INV READY sievra
CREADY READY 0 5f

* the rails are valid from the operating point on, so the power-on reset
* that follows their rise is given there and released at the start
.ic v(xdut.por_n)=0

.control
set num_threads=1
save v(out) v(vref) v(dp) v(dn) v(en) v(clk) v(ready) v(xdut.bias_en) v(xdut.clamp) v(xdut.xana.xcore.xdn)
set ana = xdut.xana
.include $ROOT/benches/thin_oxide_save.ctl
tran 1n 13.2u 0 2.5n
let half = @vdd[dc]/2
meas tran t_en_rise when v(en)=$&half rise=2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_en_fall when v(en)=$&half fall=2
meas tran pulldown_gate_min_v min v(xdut.xana.xcore.xdn) from=4u to=10u
print t_en_rise t_ready t_en_fall half > edges.txt
* thin-oxide terminal voltages through sleep, wake, burst and sleep entry
.include $ROOT/benches/thin_oxide.ctl
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata transmit.txt v(out) v(vref) v(dp) v(dn) v(xdut.bias_en) v(xdut.clamp) v(clk) v(en) v(ready)
.endc
.end
