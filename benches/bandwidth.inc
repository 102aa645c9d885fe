* closed-loop sweep of the transistor driver; the deck sets amp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/circuits/sievra_analog.sp
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0
VINVQ INV_Q 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog
.include $ROOT/benches/sweep.inc
