loop: loop gain by Tian's voltage and current injections at node A, with OUT held from 1 V below to 1 V above VREF
.param amp=0.2
.include $ROOT/circuits/sievra_bias.sp
.include $ROOT/circuits/sievra_gm.sp
.include $ROOT/circuits/sievra_clamp.sp
.include $ROOT/circuits/sievra_levelshift.sp
.include $ROOT/circuits/sievra_swap.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/analog_blocks.inc
VCODE CODE 0 0
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0

.include $ROOT/benches/loop.inc
.end
