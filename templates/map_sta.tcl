# ============================================================================
# map_sta.tcl   OpenSTA timing of the mapped netlist
# ============================================================================
# MAP_LIBERTY (list), MAP_NETLIST and MAP_TOP come from the environment

foreach path $env(MAP_LIBERTY) {
    read_liberty $path
}
read_verilog $env(MAP_NETLIST)
link_design $env(MAP_TOP)

# Every port against one virtual clock
create_clock -name virtual -period 10
set_input_delay  0     -clock virtual [all_inputs]
set_output_delay 0     -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load         0.005 [all_outputs]

report_checks -path_delay max -fields {slew cap input_pins} -digits 4

# Worst path
set ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
    error "map_sta: no timed path"
}
set points [get_property [lindex $ends 0] points]
set arrival [get_property [lindex $points end] arrival]
puts [format "worst path delay: %.4f ns from %s to %s" $arrival \
    [get_full_name [get_property [lindex $ends 0] startpoint]] \
    [get_full_name [get_property [lindex $ends 0] endpoint]]]
