* stepped-sine sweep of the closed loop; the deck sets amp and places the driver
.param freq=1e6
BCODE CODE 0 V=sin(2*pi*{freq}*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* eight periods at each step, the last four fitted
compose steps values 0.5e6 1e6 2e6 3e6 4e6 5e6 6e6 7e6 8e6 10e6 12e6 15e6 20e6
let index = 0
while index < length(steps)
  let frequency_now = steps[index]
  let stop = 8/frequency_now
  let step = 1/(frequency_now*200)
  alterparam freq = $&frequency_now
  reset

  * reset drops the save list, and without one every node and body is kept
  save v(out) v(vref) v(dp) v(dn)
  tran $&step $&stop 0 $&step
  let stimulus_hz = v(out)*0 + frequency_now
  wrdata bandwidth_$&index v(out) v(vref) v(dp) v(dn) stimulus_hz
  let index = index + 1
end
echo "steps = $&index"
.endc
