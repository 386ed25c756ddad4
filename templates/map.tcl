# ============================================================================
# map.tcl   Yosys mapping of a design onto written cells
# ============================================================================
# yosys -c templates/map.tcl -- SOURCE TOP OUT LIBERTY...

lassign $argv source top out
set liberty_files [lrange $argv 3 end]
set templates [file dirname [file normalize [info script]]]
source [file join $templates map_liberty.tcl]

# ABC library, three-state cells left to the techmap
set combinational {}
foreach path $liberty_files {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\mthree_state\s*:} $text]} {
        lappend combinational $path
    }
}
if {[llength $combinational] == 0} {
    error "map: no combinational cell among the Liberty files"
}

# Yosys caches ABC's reading of a library by path and whole-second mtime, so
# a library rewritten in the same second could be read stale. Every run
# writes its own path to avoid that.
file delete {*}[glob -nocomplain [file join $out abc-*.lib]]
set abc_library [file join $out abc-[pid]-[clock microseconds].lib]
merge_liberty $combinational $abc_library abc_merged

# Source
yosys read_verilog $source
yosys hierarchy -check -top $top
yosys proc
yosys tribuf
yosys flatten
yosys synth -top $top

# Cells
foreach path $liberty_files {
    yosys read_liberty -lib $path
}
yosys techmap -map [file join $templates map_three_state.v] t:\$_TBUF_
yosys opt_merge
yosys abc -liberty $abc_library
yosys techmap -map [file join $templates map_nand2_view.v] t:nand3_1_as_nand2
yosys opt_clean -purge
yosys hierarchy -check -top $top

# Netlist
yosys write_verilog -noattr -noexpr [file join $out $top.v]
