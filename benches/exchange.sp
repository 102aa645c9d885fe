exchange: DC gain of the driver with INV_Q low and high, OUT held 0.5 V either side of VREF
.param amp=0.2
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/circuits/sievra_analog.sp
VCODE CODE 0 0
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0
VINVQ INV_Q 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog

.control
set num_threads=1
save v(out) v(vref) v(dp) v(dn)
let logic_high = @vdd[dc]

* gain from a code step of 1, so the driver's own offset drops out; each op
* starts a new plot, so the results are kept in const at full precision
foreach polarity 0 1
  let level = $polarity * logic_high
  alter vinvq dc = $&level
  alter vcode dc = 0.5
  op
  set high_plot = "$curplot"
  alter vcode dc = -0.5
  op
  let gain = ({$high_plot}.v(out) - {$high_plot}.v(vref) - v(out) + v(vref))
  let gain = gain / ({$high_plot}.v(dp) - {$high_plot}.v(dn) - v(dp) + v(dn))
  set low_plot = "$curplot"
  setplot const
  let gain_$polarity = {$low_plot}.gain
end

let gain_straight = gain_0
let gain_inverted = gain_1
* without mismatch the two gains agree to rounding, so the sum is floored at
* 1e-12 of a gain to keep its log finite
let exchange_sum_db = db(abs((gain_straight + gain_inverted) / gain_straight) + 1e-12)
echo "gain_straight = $&gain_straight"
echo "gain_inverted = $&gain_inverted"
echo "exchange_sum_db = $&exchange_sum_db"
.endc
.end
