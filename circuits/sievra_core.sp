* sievra_core: transimpedance stage, follower and feedback network

.subckt sievra_core VDDH VSS A VBP VCASN INP INN VIP VIN OUT VREF XMID BIAS_EN_H BIAS_ENB_H
XTIA VDDH VSS A XUP XDN BD VBP VCASN VGN VGP AREP CN sievra_tia
XFOL VDDH VSS XUP XMID XDN OUT BIAS_EN_H BIAS_ENB_H sievra_follower
XFB INP INN VIP VIN OUT VREF VDDH VSS BIAS_EN_H BIAS_ENB_H sievra_feedback

.ends sievra_core
