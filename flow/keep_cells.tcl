# the clock cells stay as the RTL instantiates them, as in the netlist that the benches simulate
set kept [get_cells {clock_hold clock_enable clock_gate}]
if {[llength $kept] != 3} {
  error "keep_cells.tcl: the RTL's clock_hold, clock_enable and clock_gate instances were not found"
}
set_dont_touch $kept
