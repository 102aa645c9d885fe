* sievra: the driver with its wake-up sequencer

.subckt sievra VDD VDDH VSS INP INN VREF OUT EN CLK INV READY
XANA VDD VDDH VSS INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog
XPOR VDD VDDH VSS POR_N sievra_por
XSEQ EN CLK POR_N INV BIAS_EN CLAMP READY INV_Q VDD VSS sievra_sequencer
.ends sievra
