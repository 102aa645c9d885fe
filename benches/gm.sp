gm: transconductance and tail current of sievra_gm fed by sievra_bias, node A held at its quiescent level
.include $ROOT/circuits/sievra_levelshift.sp
.include $ROOT/circuits/sievra_bias.sp
.include $ROOT/circuits/sievra_gm.sp

VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VEN BIAS_EN 0 {vdd}
XLSB VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XBIAS VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XGM VDD 0 VIP VIN A VBN sievra_gm

* inputs at the closed loop's common mode, (10 VDD/2 + VREF)/11
VIP VIP 0 DC {(5*vdd + vddh/2)/11} AC 0.5
VIN VIN 0 DC {(5*vdd + vddh/2)/11} AC 0.5 180

* A is first placed anywhere, then moved onto G6, where both outputs see the drain
* voltages of their diodes; G6 does not depend on A, so one pass is enough
VA A 0 DC {vdd/2}

.control
set num_threads=1
op
let a_quiescent = v(xgm.g6)
alter @va[dc] = a_quiescent
op
let tail = @m.xgm.xt1.msky130_fd_pr__nfet_01v8[id] + @m.xgm.xt2.msky130_fd_pr__nfet_01v8[id]
let tail = tail + @m.xgm.xt3.msky130_fd_pr__nfet_01v8[id] + @m.xgm.xt4.msky130_fd_pr__nfet_01v8[id]
let tail_ua = tail*1e6
let a_v = v(a)
let vbn_v = v(vbn)
let iout_ua = -i(va)*1e6
echo "tail_ua = $&tail_ua"
echo "a_v = $&a_v"
echo "vbn_v = $&vbn_v"
echo "iout_ua = $&iout_ua"

ac lin 1 10k 10k
let gm_ms = mag(i(va))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
