* differential DAC around VDD/2, each side through 500 ohm
* V(CODE) is the unit code, amp the differential peak-to-peak swing
BDACP DP 0 V=V(DACCM) + {amp/4}*V(CODE)
BDACN DN 0 V=V(DACCM) - {amp/4}*V(CODE)
RDACP DP INP 500
RDACN DN INN 500

* a DAC that drops its common mode to dac_asleep_cm while the driver sleeps
* returns to VDD/2 at dac_wake; by default the two levels are equal
.param dac_asleep_cm={vdd/2} dac_wake=1u
VDACCM DACCM 0 PWL(0 {dac_asleep_cm} {dac_wake} {dac_asleep_cm} {dac_wake+2n} {vdd/2})
