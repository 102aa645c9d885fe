quiescent: enabled power of both rails with the DAC at its common mode
.param amp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/circuits/sievra_analog.sp
VCODE CODE 0 0
VEN BIAS_EN 0 PWL(0 0 100n 0 102n {vdd})
VCL CLAMP 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP sievra_analog

.control
set num_threads=1
save i(vdd) i(vddh)
tran 5n 10u
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_vddh avg i(vddh) from=8u to=10u
let idd_vdd_ua = -i_vdd*1e6
let idd_vddh_ua = -i_vddh*1e6
let power_mw = (-i_vdd*@vdd[dc] - i_vddh*@vddh[dc])*1e3
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddh_ua = $&idd_vddh_ua"
echo "power_mw = $&power_mw"
.endc
.end
