powerdown: both rails asleep, with the sequencer as kit cells and the clock running
.param amp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/clock.inc
.include $ROOT/circuits/sievra_analog.sp
.include $ROOT/circuits/sievra.sp
.include $ROOT/build/sequencer/sequencer_cells.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VCODE CODE 0 0

* inv_mode 0 sleeps from the start with INV low; 1 and 2 first wake for 0.2 us
* with INV high, so that INV_Q is high asleep, and 2 then toggles INV at 10 MHz
.param inv_mode=0
.csparam inv_mode={inv_mode}
.param woken={inv_mode > 0 ? vdd : 0}
.param inv_rest={inv_mode > 0 ? vdd : 0}
.param inv_toggle={inv_mode == 2 ? 0 : inv_rest}
VENS ENS 0 PULSE(0 {woken} 0.14u 2n 2n 0.2u 100u)
REN ENS EN 50
VINVS INVS 0 PULSE({inv_rest} {inv_toggle} 2.04u 2n 2n 48n 100n)
RINV INVS INV 50
XDUT VDD VDDH 0 INP INN VREF OUT EN CLK INV READY sievra
CREADY READY 0 5f

* the rails are valid from the operating point on, so the power-on reset
* that follows their rise is given there and released at the start
.ic v(xdut.por_n)=0

.control
set num_threads=1
save i(vdd) i(vddh) i(vref) i(bdacp) i(bdacn) v(xdut.inv_q)

* The wake runs the sequencer's kit cells through their clock edges, which at
* steps of 1 ns took a flop's output change into the next flop on the same edge
* (ff_hot and tt); 0.25 ns keeps the order.
if inv_mode > 0
  tran 1n 4u 0 0.25n
else
  tran 1n 4u
end
meas tran i_vdd avg i(vdd) from=3u to=4u
meas tran i_vddh avg i(vddh) from=3u to=4u
meas tran i_vref avg i(vref) from=3u to=4u
meas tran i_dacp avg i(bdacp) from=3u to=4u
meas tran i_dacn avg i(bdacn) from=3u to=4u
meas tran inv_q_v avg v(xdut.inv_q) from=3u to=4u
let idd_vdd_ua = -i_vdd*1e6
let idd_vddh_ua = -i_vddh*1e6
let idd_ua = idd_vdd_ua + idd_vddh_ua
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddh_ua = $&idd_vddh_ua"
echo "idd_ua = $&idd_ua"

* currents out of the reference and the DAC, which the rails do not count
let vref_source_ua = -i_vref*1e6
let dacp_source_ua = -i_dacp*1e6
let dacn_source_ua = -i_dacn*1e6
echo "vref_source_ua = $&vref_source_ua"
echo "dacp_source_ua = $&dacp_source_ua"
echo "dacn_source_ua = $&dacn_source_ua"
.endc
.end
