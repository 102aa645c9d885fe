model block network: feedback resistors and lead capacitors of the drawn core, OUT driven
.include @HEADER@
.include @NETLIST@
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VEN BIAS_EN 0 {vdd}
VREF VREF 0 {vddh/2}
XLSB VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XBIAS VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XCORE VDDH 0 A VBP VCASN INP INN VIP VIN OUT VREF XMID BIAS_EN_H BIAS_ENB_H sievra_core

* the clamp, open, loads XMID and OUT as in the driver
VCL CLAMP 0 0
XLSC VDD VDDH 0 CLAMP CLAMP_H CLAMPB_H sievra_levelshift
XCLAMP VDDH 0 OUT VREF XMID CLAMP_H CLAMPB_H sievra_clamp

* OUT 0.5 V above VREF, the DAC at its common mode through 500 ohm
VOUT OUT 0 DC {vddh/2 + 0.5} AC 1
VDP DP 0 {vdd/2}
VDN DN 0 DC {vdd/2} AC 0
RDP DP INP 500
RDN DN INN 500

.control
set num_threads=1
set wr_singlescale
option numdgt=12
op
let r1_current = (v(dn) - v(inn))/500
let r1_ohm = (v(inn) - v(vin))/r1_current
let r2_ohm = (v(vin) - v(out))/r1_current
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"

* from OUT, then from the DAC side with OUT held
ac dec 20 100k 300meg
wrdata network_beta.txt real(v(vin)) imag(v(vin))
alter @vout[acmag] = 0
alter @vdn[acmag] = 1
ac dec 20 100k 300meg
wrdata network_forward.txt real(v(vin)) imag(v(vin))
.endc
.end
