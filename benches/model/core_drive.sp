model block core, large signal: drawn core with a current into node A, OUT held on VREF on average by a slow servo
.include @HEADER@
.include @NETLIST@
.param rload=@RLOAD@ cload=@CLOAD@ isig=0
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
RL OUT VREF {rload}
CL OUT VREF {cload}
VDP DP 0 {vdd/2}
VDN DN 0 {vdd/2}
RDP DP INP 500
RDN DN INN 500

* servo: integrates OUT - VREF into node A, crossing over near 50 kHz, far under
* the X pole, so it sets the operating point and leaves the 2 MHz drive alone.
* SERVO carries the current in uA, because at 1 V per A the node's voltage
* tolerance alone leaves a microampere of error at A, 0.1 V at X. The leak
* keeps the DC loop gain near 10^4, where the operating point converges.
BSERVO_IN 0 SERVO I=5e5*(V(OUT) - V(VREF))
CSERVO SERVO 0 1
RSERVO SERVO 0 2e4
BSERVO 0 A I=1e-6*V(SERVO)
IDRIVE 0 A DC 0 SIN(0 {isig} @F0@ 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* one settled record of each drive level
compose drives values @DRIVES@
let index = 0
while index < length(drives)
  let drive_now = drives[index]
  alterparam isig = $&drive_now
  reset
  save v(xmid) v(out) v(vref)
  tran 2.5n @TSTOP@ 0 2.5n
  wrdata core_tran_$&index v(xmid) v(out) v(vref)
  let index = index + 1
end
echo "drives = $&index"

.endc
.end
