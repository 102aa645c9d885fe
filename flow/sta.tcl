set corner $::env(SEQUENCER_CORNER)
set key [string toupper $corner]
set report $::env(REPORTS_DIR)/sta_$corner.rpt
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
file delete $report

foreach lib $::env(${key}_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics at the corner's own RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_${key}_RCX)
write_spef $spef
read_spef $spef

# the gated clock must still reach every register
set registers [all_registers -edge_triggered -cells]
set clocked [all_registers -edge_triggered -cells -clock [get_clocks clk]]
if {[llength $registers] == 0 || [llength $clocked] != [llength $registers]} {
  error "sta.tcl: [llength $clocked] of [llength $registers] registers are clocked from clk"
}

# nothing left unconstrained
# check_setup only warns, and it passes an output with no output delay, so
# every input, output and register data pin must also show a timed path
with_output_to_variable warnings { check_setup -verbose }
if {[string trim $warnings] ne ""} {
  error "sta.tcl: [string trim $warnings]"
}
foreach {side objects} [list -from [all_inputs -no_clocks] -to [all_outputs] -to [all_registers -data_pins]] {
  foreach object $objects {
    # the body runs inside the procedure, so the command is built first
    with_output_to_variable path [list report_checks $side $object -path_delay max -format end]
    if {![regexp {\((MET|VIOLATED)\)} $path]} {
      error "sta.tcl: no timed path $side [get_full_name $object]"
    }
  }
}

# report_units takes no redirection
with_output_to_variable units { report_units }
set stream [open $report w]
puts -nonewline $stream $units
close $stream

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
