* sievra_analog: every analog block of the driver

.subckt sievra_analog VDD VDDH VSS INP INN VREF OUT BIAS_EN CLAMP INV_Q
XLSB VDD VDDH VSS BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XLSC VDD VDDH VSS CLAMP CLAMP_H CLAMPB_H sievra_levelshift
XLSI VDD VDDH VSS INV_Q INV_H INVB_H sievra_levelshift
XBIAS VDD VDDH VSS BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XSWAP INP INN R1P R1N INV_H INVB_H VSS sievra_swap
XGM VDD VSS VIP VIN A VBN sievra_gm
XCORE VDDH VSS A VBP VCASN R1P R1N VIP VIN OUT VREF XMID BIAS_EN_H BIAS_ENB_H sievra_core
XCLAMP VDDH VSS OUT VREF XMID CLAMP_H CLAMPB_H sievra_clamp
.ends sievra_analog
