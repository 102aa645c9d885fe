loop: loop gain at quiescence by Tian's voltage and current injections at node A
.param amp=0
.include $ROOT/circuits/sievra_bias.sp
.include $ROOT/circuits/sievra_gm.sp
.include $ROOT/circuits/sievra_clamp.sp
.include $ROOT/circuits/sievra_levelshift.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/analog_blocks.inc
VCODE CODE 0 0
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0

* probe between the transconductor output and the common-gate pair
VPROBE ACORE AGM DC 0 AC 1
IPROBE 0 ACORE DC 0 AC 0

.control
set num_threads=1
save v(agm) v(acore) i(vprobe)
ac dec 40 10k 1g
let tv = -v(agm)/v(acore)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10k 1g
let ia = i(vprobe)
let ti = ia/(1 - ia)
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac crossover when gain_db=0
meas ac phase_at_crossover find phase_deg at=crossover
meas ac dc_gain_db find gain_db at=10k
let phase_margin_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
