* sievra: the driver with its wake-up sequencer

.subckt sievra VDD VDDH VSS INP INN VREF OUT EN CLK READY
XANA VDD VDDH VSS INP INN VREF OUT BIAS_EN CLAMP sievra_analog
XPOR VDD VDDH VSS POR_N sievra_por
XSEQ EN CLK POR_N BIAS_EN CLAMP READY VDD VSS sievra_sequencer
.ends sievra
