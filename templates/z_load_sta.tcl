# ============================================================================
# z_load_sta.tcl   OpenSTA A to Z of ebufn_2 at two loads
# ============================================================================
# Z_LOAD_LIBERTY, Z_LOAD_NETLIST, Z_LOAD_SLEW, Z_LOAD_EXTERNAL,
# Z_LOAD_RISE and Z_LOAD_FALL come from the environment

read_liberty $env(Z_LOAD_LIBERTY)
read_verilog $env(Z_LOAD_NETLIST)
link_design z_load

# Driver enabled, A driven at the grid slew
set_case_analysis 0 [get_ports te_b]
set_input_transition $env(Z_LOAD_SLEW) [get_ports a]

# One section per load; the text report is read because its JSON form
# carries only four significant digits
proc report_case {name} {
    puts "==== case $name"
    report_net -digits 6 z
    foreach edge {rise fall} {
        puts "==== edge $edge"
        report_checks -unconstrained -${edge}_from [get_ports a] -to [get_ports z] \
            -fields {cap slew} -digits 6
    }
}

# set_load C, then C less Z's own capacitance of each edge
set_load $env(Z_LOAD_EXTERNAL) [get_ports z]
report_case external

set_load -rise $env(Z_LOAD_RISE) [get_ports z]
set_load -fall $env(Z_LOAD_FALL) [get_ports z]
report_case reduced

puts "==== end"
