hd2: 2 MHz Gaussian burst at 2 Vpp on OUT, analog top enabled
.param amp=0.2 burst_delay=2u
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/tests/cases/burst_2mhz.inc
.include $ROOT/circuits/sievra_analog.sp
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP sievra_analog

.control
set num_threads=1
save v(out) v(vref) v(dp) v(dn) v(xdut.xcore.xdn) v(xdut.xcore.xup)

* scale the DAC until the burst swings exactly 2 Vpp on OUT
let scale = 0.2
let vpp = 0
let pass = 0
while pass < 4
  alterparam amp = $&scale
  reset
  tran 1n 10u 0 2.5n
  meas tran out_max max v(out) from=2u to=8u
  meas tran out_min min v(out) from=2u to=8u
  let vpp = out_max - out_min
  if abs(vpp - 2) < 0.01
    break
  end
  let scale = scale * 2 / vpp
  let pass = pass + 1
end
if abs(vpp - 2) >= 0.01
  echo "error: OUT did not reach 2 Vpp, last $&vpp V"
  quit 1
end
echo "out_vpp = $&vpp"
echo "dac_vpp = $&scale"

* DR3: pull-down gate and bottom mirror drain at the negative peak
* the bottom mirror output drives the pull-down gate, so one node gives both
meas tran pulldown_gate_min_v min v(xdut.xcore.xdn) from=2u to=8u
meas tran mirror_vds_min_v min v(xdut.xcore.xdn) from=2u to=8u
meas tran pullup_gate_max_v max v(xdut.xcore.xup) from=2u to=8u

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata hd2.txt v(out) v(vref)
.endc
.end
