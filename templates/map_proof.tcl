# ============================================================================
# map_proof.tcl   mapped netlist proven equal to its source
# ============================================================================
# yosys -c templates/map_proof.tcl -- SOURCE NETLIST TOP LIBERTY...

lassign $argv source netlist top
set liberty_files [lrange $argv 3 end]
set templates [file dirname [file normalize [info script]]]

# Source
yosys read_verilog $source
yosys hierarchy -check -top $top
yosys proc
yosys tribuf
yosys flatten
yosys rename $top gold
yosys design -stash gold

# Netlist, cells modelled from their Liberty functions
foreach path $liberty_files {
    yosys read_liberty $path
}
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys flatten
yosys rename $top gate
yosys design -stash gate

# Miter
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys techmap -map [file join $templates map_proof_three_state.v] t:\$tribuf t:\$_TBUF_
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

# Proof; a time-out is an error under -verify
yosys sat -verify -prove-asserts -enable_undef -set-def-inputs -timeout 120 -show-ports miter
