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
VENS ENS 0 0
REN ENS EN 50
VINV INV 0 0
XDUT VDD VDDH 0 INP INN VREF OUT EN CLK INV READY sievra
CREADY READY 0 5f

* the rails are valid from the operating point on, so the power-on reset
* that follows their rise is given there and released at the start
.ic v(xdut.por_n)=0

.control
set num_threads=1
save i(vdd) i(vddh) i(vref) i(bdacp) i(bdacn)
tran 1n 4u
meas tran i_vdd avg i(vdd) from=3u to=4u
meas tran i_vddh avg i(vddh) from=3u to=4u
meas tran i_vref avg i(vref) from=3u to=4u
meas tran i_dacp avg i(bdacp) from=3u to=4u
meas tran i_dacn avg i(bdacn) from=3u to=4u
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
