# ============================================================================
# bus_spef_check.tcl   OpenSTA reads the bus SPEF files
# ============================================================================

set liberty_files [list {{liberty_files}}]
set verilog       {{verilog}}
set spef_files    [list {{spef_files}}]

# OpenSTA prints warnings without failing the command, so every command runs
# with its output captured and any line starting Warning or Error fails
proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    puts -nonewline $text
    if {$failed} {
        puts "Error: $message"
        exit 1
    }
    foreach line [split $text "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            puts "bus_spef_check: OpenSTA printed a warning or an error"
            exit 1
        }
    }
    return $text
}

proc fail {message} {
    puts "bus_spef_check: $message"
    exit 1
}

# A driver on a top-level port net has no extracted wire
proc on_port_net {name} {
    if {[llength [get_ports -quiet $name]] > 0} {
        return 1
    }
    set pin [get_pins -quiet $name]
    if {[llength $pin] == 0} {
        return 0
    }
    set net [get_nets -quiet -of_objects $pin]
    if {[llength $net] == 0} {
        return 0
    }
    return [expr {[llength [get_ports -quiet [get_full_name $net]]] > 0}]
}

if {[llength $liberty_files] == 0 || [llength $spef_files] == 0} {
    fail "no Liberty or no SPEF files given"
}

# Design and parasitics
captured {
    foreach path $liberty_files {
        read_liberty $path
    }
    read_verilog $verilog
    link_design bus_top
    foreach path $spef_files {
        read_spef $path
    }
}

# Annotation report
set report [captured {report_parasitic_annotation -report_unannotated}]
set section ""
set counts [dict create]
set drivers [dict create unannotated {} partial {}]
foreach line [split $report "\n"] {
    if {[regexp {^Found (\d+) unannotated drivers?\.$} $line -> count]} {
        set section unannotated
        dict set counts $section $count
    } elseif {[regexp {^Found (\d+) partially unannotated drivers?\.$} $line -> count]} {
        set section partial
        dict set counts $section $count
    } elseif {[regexp {^ (\S+)$} $line -> driver] && $section ne ""} {
        dict lappend drivers $section $driver
    } elseif {[string trim $line] ne ""} {
        fail "cannot read report line '$line'"
    }
}
foreach section {unannotated partial} {
    if {![dict exists $counts $section]} {
        fail "the report has no $section section"
    }
    if {[dict get $counts $section] != [llength [dict get $drivers $section]]} {
        fail "the report counts [dict get $counts $section] $section drivers but lists others"
    }
}
if {[llength [dict get $drivers partial]] > 0} {
    fail "partially annotated: [dict get $drivers partial]"
}
foreach driver [dict get $drivers unannotated] {
    if {![on_port_net $driver]} {
        fail "bus net of driver $driver is not annotated"
    }
}
puts "bus_spef_check: every bus net is annotated"
