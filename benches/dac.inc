* differential DAC around VDD/2, each side through 500 ohm
* V(CODE) is the unit code, amp the differential peak-to-peak swing
BDACP DP 0 V={vdd/2} + {amp/4}*V(CODE)
BDACN DN 0 V={vdd/2} - {amp/4}*V(CODE)
RDACP DP INP 500
RDACN DN INN 500
