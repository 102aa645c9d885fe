* the blocks of sievra_analog, instantiated one by one so that a bench can open the A wire
XLSB VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H sievra_levelshift
XLSC VDD VDDH 0 CLAMP CLAMP_H CLAMPB_H sievra_levelshift
XBIAS VDD VDDH 0 BIAS_EN BIAS_EN_H BIAS_ENB_H VBN VBP VCASN sievra_bias
XGM VDD 0 VIP VIN AGM VBN sievra_gm
XCORE VDDH 0 ACORE VBP VCASN INP INN VIP VIN OUT VREF XMID BIAS_EN_H BIAS_ENB_H sievra_core
XCLAMP VDDH 0 OUT VREF XMID CLAMP_H CLAMPB_H sievra_clamp
