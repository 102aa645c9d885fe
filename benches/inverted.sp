inverted: two frames in one run, the 2 MHz burst sent straight and then exchanged by INV
.param amp=0.2 frame=14u burst_start=3.14u
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/clock.inc
.include $ROOT/circuits/sievra_analog.sp
.include $ROOT/circuits/sievra.sp
.include $ROOT/circuits/sievra_sequencer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the same burst in each frame, one frame apart
.subckt burst CODE burst_delay=0
.include $ROOT/tests/cases/burst_2mhz.inc
.ends burst
XBURST1 CODE1 burst burst_delay={burst_start}
XBURST2 CODE2 burst burst_delay={burst_start+frame}
BCODE CODE 0 V=V(CODE1)+V(CODE2)

* EN rises 40 ns into a clock period and falls 0.1 us after each frame's record;
* the frame is a whole number of clock periods, so both wakes see the same clock phase
VENS ENS 0 PWL(0 0 0.54u 0 0.542u {vdd} 12.14u {vdd} 12.142u 0
+ {frame+0.54u} 0 {frame+0.542u} {vdd} {frame+12.14u} {vdd} {frame+12.142u} 0)
REN ENS EN 50

* INV rises during the first sleep entry, after the first frame's CLAMP edge
VINVS INVS 0 PWL(0 0 12.8u 0 12.802u {vdd})
RINV INVS INV 50

XDUT VDD VDDH 0 INP INN VREF OUT EN CLK INV READY sievra
CREADY READY 0 5f

* the rails are valid from the operating point on, so the power-on reset
* that follows their rise is given there and released at the start
.ic v(xdut.por_n)=0

.control
set num_threads=1
save v(out) v(vref) v(dp) v(dn) v(en) v(ready) v(xdut.inv_q)
tran 1n 28u 0 2.5n
let frame_s = 14e-6
let burst_s = 3.14e-6
let half = @vdd[dc]/2
print frame_s burst_s half > frames.txt
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata inverted.txt v(out) v(vref) v(dp) v(dn) v(en) v(ready) v(xdut.inv_q)
.endc
.end
