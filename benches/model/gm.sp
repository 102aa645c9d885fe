model block gm: transconductor on its own bias, node A held at its quiescent level
.include @HEADER@
.include @NETLIST@
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VEN BIAS_EN 0 {vdd}
XLSB VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XBIAS VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XGM VDD 0 VIP VIN A VBN sievra_gm

* inputs at the closed loop's common mode, (10 VDD/2 + VREF)/11
VCM CM 0 {(5*vdd + vddh/2)/11}
VIP VIP CM DC 0 AC 0.5
EIN VIN CM VIP CM -1
VA A 0 DC {vdd/2}

.control
set num_threads=1
set wr_singlescale
option numdgt=12

* A onto G6, where both outputs see the drains of their diodes
op
let a_quiescent = v(xgm.g6)
alter @va[dc] = a_quiescent

* differential drive, then common mode for the input capacitance to ground
ac dec 20 100k 1g
wrdata gm_ac_diff.txt real(i(va)) imag(i(va)) real(i(vip)) imag(i(vip))
alter @ein[gain] = 1
ac dec 20 100k 1g
wrdata gm_ac_cm.txt real(i(vip)) imag(i(vip))
alter @ein[gain] = -1
dc vip -0.3 0.3 0.005
wrdata gm_dc.txt i(va)
.endc
.end
