* the blocks of sievra_analog, instantiated one by one so that a bench can open the A wire
* the straight polarity, INV_Q low
VINVQ INV_Q 0 0
XLSB VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XLSC VDD VDDH 0 CLAMP CLAMP_H CLAMPB_H sievra_levelshift
XLSI VDD VDDH 0 INV_Q INV_H INVB_H sievra_levelshift
XBIAS VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XSWAP INP INN R1P R1N INV_H INVB_H 0 sievra_swap
XGM VDD 0 VIP VIN AGM VBN sievra_gm
XCORE VDDH 0 ACORE VBP VCASN R1P R1N VIP VIN OUT VREF XMID BIAS_EN_H BIAS_ENB_H sievra_core
XCLAMP VDDH 0 OUT VREF XMID CLAMP_H CLAMPB_H sievra_clamp
