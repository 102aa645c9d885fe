yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
  error "synth.tcl: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
  error "synth.tcl: missing $liberty"
}
set out [file join $root build sequencer]
file mkdir $out

# kit cells as black boxes, so the two instantiated ones are kept
read_liberty -lib $liberty
read_slang [file join $root rtl sequencer.sv]
hierarchy -check -top sievra_sequencer

# low-power and probe cells are left to special flows
set avoid {-dont_use *lpflow* -dont_use *probe*}

synth -top sievra_sequencer -flatten
dfflibmap {*}$avoid -liberty $liberty
abc {*}$avoid -liberty $liberty
opt_clean -purge

# constant inputs from tie cells, never from the rails
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -mapped

tee -o [file join $out synth_stat.txt] stat -liberty $liberty
write_verilog -noattr [file join $out sequencer_synth.v]
write_json [file join $out sequencer_synth.json]
