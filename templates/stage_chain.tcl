# ============================================================================
# stage_chain.tcl   OpenSTA timing of ebufn_2 and inv_2 paths
# ============================================================================
# STAGE_STA_LIBERTY, STAGE_STA_INVERTER_LIBERTY, STAGE_STA_NETLIST and
# STAGE_STA_CASES come from the environment. A line of the case file holds
# the case name, its module, the edge and slew (ns) at input a, then pairs of
# net and capacitor (pF).

read_liberty $env(STAGE_STA_LIBERTY)
read_liberty $env(STAGE_STA_INVERTER_LIBERTY)

set case_file [open $env(STAGE_STA_CASES)]
set cases [split [string trim [read $case_file]] "\n"]
close $case_file

# The netlist is read again for every case, because OpenSTA drops the
# Verilog modules once a design is linked
proc report_case {name module edge slew args} {
    read_verilog $::env(STAGE_STA_NETLIST)
    link_design $module
    set_case_analysis 0 [get_ports te_b]
    foreach {net load} $args {
        set_load $load [get_nets $net]
    }
    set_input_transition $slew [get_ports a]

    puts "==== case $name"
    report_checks -unconstrained -${edge}_from [get_ports a] -to [get_ports z] -fields {cap slew} -digits 6
    puts "==== points"
    foreach path [find_timing_paths -unconstrained -${edge}_from [get_ports a] -to [get_ports z]] {
        set pins {}
        foreach point [get_property $path points] {
            lappend pins [get_full_name [get_property $point pin]]
        }
        puts $pins
    }
}

foreach line $cases {
    report_case {*}$line
}

puts "==== end"
