* stepped-sine sweep of the closed loop; the deck sets amp and places the driver
.param freq=1e6
BCODE CODE 0 V=sin(2*pi*{freq}*time)

* The sweep stops once a step is this far under the first. post.py takes the first
* step 3 dB down by a sine fit, which the rough gain below matches within 0.2 dB.
* make response-picture raises it to run every step.
.param sweep_past_db=4
.csparam past_db={sweep_past_db}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
compose steps values 0.5e6 1e6 2e6 3e6 4e6 5e6 6e6 7e6 8e6 10e6 12e6 15e6 20e6
let first_db = 0
let index = 0
while index < length(steps)
  let frequency_now = steps[index]

  * settle for two periods, and 0.3 us at least at the top steps, then record the
  * two periods that post.py fits
  let settle = 2/frequency_now
  if settle < 0.3e-6
    let settle = 0.3e-6
  end
  let stop = settle + 2/frequency_now
  let step = 1/(frequency_now*100)
  alterparam freq = $&frequency_now
  reset

  * reset drops the save list, and without one every node and body is kept
  save v(out) v(vref) v(dp) v(dn)
  tran $&step $&stop 0 $&step
  let stimulus_hz = v(out)*0 + frequency_now
  wrdata bandwidth_$&index v(out) v(vref) v(dp) v(dn) stimulus_hz

  * rough gain from the swings of the fitted periods; a failed meas leaves a zero
  let out_signal = v(out) - v(vref)
  let dac_signal = v(dp) - v(dn)
  let out_pp = 0
  let dac_pp = 0
  meas tran out_pp pp out_signal from=$&settle to=$&stop
  meas tran dac_pp pp dac_signal from=$&settle to=$&stop
  if out_pp <= 0
    echo "error: no swing on OUT at step $&index"
    quit 1
  end
  if dac_pp <= 0
    echo "error: no swing from the DAC at step $&index"
    quit 1
  end
  let rough_db = db(out_pp/dac_pp)
  if index = 0
    let first_db = rough_db
  end
  let index = index + 1

  * stop once past the fall
  if rough_db < first_db - past_db
    break
  end
end
echo "steps = $&index"
.endc
