model burst: a DAC burst at 2 Vpp on OUT, the driver placed by the script
.param vdd=@VDD@ vddh=@VDDH@ rload=@RLOAD@ cload=@CLOAD@ amp=0.2 burst_delay=@DELAY@
@DRIVER@
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include @STIMULUS@

.control
set num_threads=1

* scale the DAC until the burst swings 2 Vpp on OUT, as the transistor bench does;
* with one pass the burst keeps the given amplitude or fails
let scale = @AMP@
let vpp = 0
let pass = 0
while pass < @PASSES@
  alterparam amp = $&scale
  reset
  save v(out) v(vref) v(code)
  tran @STEP@ @STOP@ 0 @STEP@
  meas tran out_max max v(out)
  meas tran out_min min v(out)
  let swing = out_max - out_min
  set burst_plot = "$curplot"
  setplot const
  let vpp = {$burst_plot}.swing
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
setplot $burst_plot
echo "out_vpp = $&vpp"
echo "dac_vpp = $&scale"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata burst.txt v(out) v(vref) v(code)
.endc
.end
