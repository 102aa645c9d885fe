* sievra_sequencer co-simulation view

* The logic runs in Icarus through d_cosim from the image that rtl/build.sh
* writes, found through $ROOT, which the sign-off tool replaces with the
* project root. ngspice lower-cases that path, so the project root must not
* contain capitals. A deck can hold one instance of this view only, because
* a second Icarus instance in the same ngspice process crashes it.

* The digital ports follow the module's port order, inputs first (clk, en,
* por_n, inv), then outputs (bias_en, clamp, ready, inv_q).

* Only the power-on reset clears the phase of the sequencer, and the flops
* start unknown. A deck whose rails are valid from the operating point on
* must therefore give POR_N a low level there (.ic v(xdut.por_n)=0), as the
* rails' rise would.

* Every digital delay is given explicitly because XSPICE defaults to 1 ns.
* The input bridges have a single threshold at vdd/2, because a level between
* two thresholds reaches the flops as x, and Verilog counts both 0->x and x->1
* as rising clock edges.

.subckt sievra_sequencer EN CLK POR_N INV BIAS_EN CLAMP READY INV_Q VDD VSS

ain [%vd(CLK VSS) %vd(EN VSS) %vd(POR_N VSS) %vd(INV VSS)] [clk_d en_d por_d inv_d] seq_in
.model seq_in adc_bridge in_low={vdd*0.5} in_high={vdd*0.5}
+ rise_delay=10p fall_delay=10p

acore [clk_d en_d por_d inv_d] [bias_d clamp_d ready_d inv_q_d] seq_core
.model seq_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/sequencer.vvp"] delay=100p

aout [bias_d clamp_d ready_d inv_q_d] [%vd(bias_a VSS) %vd(clamp_a VSS) %vd(ready_a VSS) %vd(inv_q_a VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd*0.5}
+ input_load=1f t_rise=100p t_fall=100p

* output drivers
xbias  bias_a  VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xclamp clamp_a VSS VSS VDD VDD CLAMP   sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_2
xinvq  inv_q_a VSS VSS VDD VDD INV_Q   sky130_fd_sc_hd__buf_2

.ends sievra_sequencer
