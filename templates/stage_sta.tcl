# ============================================================================
# stage_sta.tcl   OpenSTA timing of one ebufn_2 stage
# ============================================================================
# STAGE_STA_LIBERTY, STAGE_STA_NETLIST and STAGE_STA_CASES come from the
# environment. A line of the case file holds the case name, the switching
# port, its edge, Z's edge, the input slew (ns) and the external load (pF).

read_liberty $env(STAGE_STA_LIBERTY)
read_verilog $env(STAGE_STA_NETLIST)
link_design stage

set case_file [open $env(STAGE_STA_CASES)]
set cases [split [string trim [read $case_file]] "\n"]
close $case_file

# One section per case; the text report is read because its JSON form
# carries only four significant digits
proc report_case {name port from_edge to_edge slew load} {
    puts "==== case $name"
    set_input_transition $slew [get_ports $port]
    set_load $load [get_ports z]
    report_checks -unconstrained -${from_edge}_from [get_ports $port] -${to_edge}_to [get_ports z] \
        -fields {cap slew} -digits 6
    puts "==== points"
    foreach path [find_timing_paths -unconstrained -${from_edge}_from [get_ports $port] \
                      -${to_edge}_to [get_ports z]] {
        set pins {}
        foreach point [get_property $path points] {
            lappend pins [get_full_name [get_property $point pin]]
        }
        puts $pins
    }
}

proc report_port {port} {
    foreach line $::cases {
        if {[lindex $line 1] == $port} {
            report_case {*}$line
        }
    }
}

# A to Z, driver enabled
set_case_analysis 0 [get_ports te_b]
puts "==== arc A"
report_edges -from driver/A -to driver/Z
report_port a

# TE_B to Z. The A to Z arc is turned off because OpenSTA keeps the largest
# slew of all arcs into Z, and A's would stand in for the enable arc's own.
unset_case_analysis [get_ports te_b]
set_disable_timing -from A -to Z [get_cells driver]
puts "==== arc TE_B"
report_edges -from driver/TE_B -to driver/Z
report_port te_b

puts "==== end"
