# ============================================================================
# map_check.tcl   mapped netlist holds only written cells
# ============================================================================
# yosys -c templates/map_check.tcl -- NETLIST TOP COUNTS LIBERTY...

lassign $argv netlist top counts
set liberty_files [lrange $argv 3 end]

# Netlist alone; one module, the top, so every instance must name a cell
yosys read_verilog -noblackbox $netlist
yosys select -assert-mod-count 1 =*
yosys select -assert-mod-count 1 =$top

# Cells, as read from the written files
foreach path $liberty_files {
    yosys read_liberty -lib $path
}
yosys hierarchy -check -top $top
yosys select -assert-none $top/t:\$*

yosys tee -q -o $counts stat -top $top
