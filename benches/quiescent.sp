quiescent: enabled power of both rails with the DAC at its common mode
.param amp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/circuits/sievra_analog.sp
VCODE CODE 0 0
VEN BIAS_EN 0 PWL(0 0 100n 0 102n {vdd})
VCL CLAMP 0 0
VINVQ INV_Q 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog

.control
set num_threads=1
save i(vdd) i(vddh) v(xdut.a) v(out) v(vref) v(xdut.vcasn) v(xdut.xgm.g6)
set ana = xdut
.include $ROOT/benches/thin_oxide_save.ctl
tran 5n 10u
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_vddh avg i(vddh) from=8u to=10u
meas tran a_v avg v(xdut.a) from=8u to=10u
let out_from_vref = v(out) - v(vref)
meas tran out_offset_v avg out_from_vref from=8u to=10u
let idd_vdd_ua = -i_vdd*1e6
let idd_vddh_ua = -i_vddh*1e6
let power_mw = (-i_vdd*@vdd[dc] - i_vddh*@vddh[dc])*1e3
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddh_ua = $&idd_vddh_ua"
echo "power_mw = $&power_mw"

* node A against the transconductor's output range
let a_to_vdd_v = @vdd[dc] - a_v
let a_to_vss_v = a_v
let out_offset_mv = out_offset_v*1e3
echo "a_to_vdd_v = $&a_to_vdd_v"
echo "a_to_vss_v = $&a_to_vss_v"
echo "out_offset_mv = $&out_offset_mv"

* room of the common-gate nfet under its cascode, and the sourcing copies' drains
let cgn_vds = v(xdut.xcore.cn) - v(xdut.a)
meas tran cgn_vds_v avg cgn_vds from=8u to=10u
meas tran vcasn_v avg v(xdut.vcasn) from=8u to=10u
meas tran vgn_v avg v(xdut.xcore.vgn) from=8u to=10u
let a_from_g6 = v(xdut.a) - v(xdut.xgm.g6)
meas tran a_from_g6_v avg a_from_g6 from=8u to=10u

* thin-oxide terminal voltages through the wake
.include $ROOT/benches/thin_oxide.ctl
.endc
.end
