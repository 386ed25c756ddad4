# ============================================================================
# bus_extract.tcl   Magic extraction of a bus layout
# ============================================================================
# magic -dnull -noconsole -rcfile sky130A.magicrc bus_extract.tcl, run in the
# layout folder

drc off
crashbackups stop

# Flat copy under the top cell's name. Extracted as a hierarchy, the sibling
# coupling of the nets is kept only in part at the default step size and each
# net keeps its unshielded substrate capacitance from its own cell, so the
# cell is flattened first. -dotoplabels keeps the top cell's own pins, which
# name the nets without an instance prefix.
load {{cell}}
flatten -dotoplabels {{cell}}_flat
load {{cell}}_flat
cellname delete {{cell}}
cellname rename {{cell}}_flat {{cell}}
select top cell

# Lumped R and C of every node and the coupling between nodes. extresist
# writes {{cell}}.res.ext, whose resistors run between the two pins of a net.
extract style ngspice()
extract do capacitance
extract do coupling
extract do lumped
extract do resistance
extresist all
extract all

# Reference netlist of every capacitance. The extresist networks stay out
# because both pins of a net carry its name, so each resistor would join a
# node to itself while its node capacitance went to the substrate twice.
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o {{cell}}.spice

puts "bus_extract finished"
quit -noprompt
