* probe between the transconductor output and the common-gate pair
VPROBE ACORE AGM DC 0 AC 1
IPROBE 0 ACORE DC 0 AC 0

.control
set num_threads=1
save v(agm) v(acore) i(vprobe) v(out) v(vref)
let margin_min = 1000
let margin_min_out = 0

* a DC code of 1 on the DAC holds OUT 1 V above VREF; OUT steps by 0.1 V
foreach code 0 -1 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alter vcode dc = $code
  op
  let out_dc = v(out) - v(vref)
  set out_dc = "$&out_dc"

  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 10k 1g
  let tv = -v(agm)/v(acore)
  set voltage_plot = "$curplot"
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 10k 1g
  let ia = i(vprobe)
  let ti = ia/(1 - ia)
  let tv = {$voltage_plot}.tv
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)

  * a failed measure leaves the sentinel, so a lost crossover stops the run
  let crossover = -1
  meas ac crossover when gain_db=0
  if crossover < 0
    echo "error: no loop-gain crossover with OUT $out_dc V from VREF"
    quit 1
  end
  meas ac phase_at_crossover find phase_deg at=crossover
  let margin = 180 + phase_at_crossover
  if $code = 0
    meas ac dc_gain_db find gain_db at=10k
  end
  set current_plot = "$curplot"

  setplot const
  let margin_now = {$current_plot}.margin
  let crossover_now = {$current_plot}.crossover/1e6
  echo "point: out $out_dc V, margin $&margin_now deg, crossover $&crossover_now MHz"
  if margin_now < margin_min
    let margin_min = margin_now
    let margin_min_out = $out_dc
    let margin_min_crossover = crossover_now
  end
  if $code = 0
    let phase_margin_deg = margin_now
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "crossover_mhz = $&crossover_now"
  end
end

* the locked row judges quiescence, this one the swing
echo "phase_margin_min_deg = $&margin_min"
echo "phase_margin_min_out_v = $&margin_min_out"
echo "crossover_at_min_mhz = $&margin_min_crossover"
.endc
