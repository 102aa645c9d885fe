* the burst at 2 Vpp on OUT, after the deck's rails and load
.include $ROOT/benches/dac.inc
.include $ROOT/tests/cases/burst_2mhz.inc
.include $ROOT/circuits/sievra_analog.sp
VEN BIAS_EN 0 {vdd}
VCL CLAMP 0 0
VINVQ INV_Q 0 0
XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog

* saturation probe: a copy of the bottom mirror output XBO, outside the DUT, held at
* its gate and drain voltages so that the model gives its V_DSAT at this corner.
* Under mismatch the probe draws its own threshold, not that of XBO.
BPROBEG PROBE_G 0 V=v(xdut.xcore.bd)
BPROBED PROBE_D 0 V=v(xdut.xcore.xdn)
XPROBE PROBE_D PROBE_G 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=206 ps=206

.control
set num_threads=1

* scale the DAC until the burst swings exactly 2 Vpp on OUT
* every tran starts a new plot, so the loop keeps its state in const
* The first pass stops at 5.5 us, just after the burst's peak, which is all that the
* scaling needs. Every later pass runs the whole record, which must itself reach 2 Vpp.
* The first guess lies within 3% of the scale at every corner and load.
let scale = 0.21
let vpp = 0
let pass = 0
let record_end = 5.5e-6
set ana = xdut
while pass < 4
  alterparam amp = $&scale
  reset

  * reset drops the save list, and without one every node and body is kept
  save v(out) v(vref) v(xdut.xcore.xdn) v(xdut.xcore.xup) v(probe_d)
  save @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.include $ROOT/benches/thin_oxide_save.ctl
  tran 1n $&record_end 0 2.5n

  * swing from 2 us to 8 us, or to the end of a first pass
  let window_end = 8e-6
  if record_end < window_end
    let window_end = record_end
  end

  * a failed meas leaves out_max under out_min
  let out_max = 0
  let out_min = 10
  meas tran out_max max v(out) from=2u to=$&window_end
  meas tran out_min min v(out) from=2u to=$&window_end
  let swing = out_max - out_min
  if swing <= 0
    echo "error: no swing measured on OUT in pass $&pass"
    quit 1
  end
  set burst_plot = "$curplot"
  setplot const
  let vpp = {$burst_plot}.swing
  let pass = pass + 1

  * only a whole record may end the search
  if record_end >= 8e-6
    if abs(vpp - 2) < 0.01
      break
    end
  end
  let scale = scale * 2 / vpp
  let record_end = 10e-6
end
if abs(vpp - 2) >= 0.01
  echo "error: OUT did not reach 2 Vpp, last $&vpp V"
  quit 1
end
setplot $burst_plot
echo "out_vpp = $&vpp"
echo "dac_vpp = $&scale"

* one figure a node at the burst's extremes
meas tran pulldown_gate_min_v min v(xdut.xcore.xdn) from=2u to=8u
meas tran pullup_gate_max_v max v(xdut.xcore.xup) from=2u to=8u

* bottom mirror output's saturation margin, least at the negative peak
let mirror_margin = v(probe_d) - @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
meas tran mirror_sat_margin_v min mirror_margin from=2u to=8u

* drain room of the common-gate nfet under its cascode, least at its current peak
let cgn_room = v(xdut.xcore.cn) - v(xdut.a)
meas tran cgn_room_min_v min cgn_room from=2u to=8u

* thin-oxide terminal voltages over the whole burst
.include $ROOT/benches/thin_oxide.ctl

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata hd2.txt v(out) v(vref)
.endc
