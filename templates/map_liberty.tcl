# ============================================================================
# map_liberty.tcl   ABC library merged from one-cell Liberty files
# ============================================================================

# ABC refuses a library of fewer than three cell classes at every read_lib,
# before any merge, so `abc -liberty` given the one-cell files of a corner maps
# nothing. The files are merged here into one library for ABC only; every
# other step reads the written files themselves.

# Items of a group body: {attribute text} or {group header text}
proc liberty_items {body where} {
    set items {}
    set depth 0
    set quoted 0
    set statement ""
    set header ""
    foreach character [split $body ""] {
        append statement $character
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
            continue
        }
        if {$quoted} continue

        switch -- $character {
            "\{" {
                if {$depth == 0} {
                    set header [string trim [string range $statement 0 end-1]]
                    regsub -all {\s+} $header { } header
                }
                incr depth
            }
            "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "map: unbalanced braces in $where"
                }
                if {$depth == 0} {
                    lappend items [list group $header [string trim $statement]]
                    set statement ""
                }
            }
            ";" {
                if {$depth == 0} {
                    lappend items [list attribute "" [string trim $statement]]
                    set statement ""
                }
            }
        }
    }
    if {$depth != 0 || $quoted || [string trim $statement] ne ""} {
        error "map: $where ends inside a group, a string or a statement"
    }
    return $items
}

# Body between the braces of a group text
proc liberty_body {text} {
    set opening [string first "\{" $text]
    return [string range $text [expr {$opening + 1}] end-1]
}

# Library name and items of a Liberty file, comments removed
proc liberty_file {path} {
    if {![file readable $path]} {
        error "map: cannot read Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text

    set top [liberty_items $text $path]
    if {[llength $top] != 1 || ![regexp {^library \( ?"?([^")]+)"? ?\)$} [lindex $top 0 1] -> name]} {
        error "map: $path does not hold exactly one library group"
    }
    return [list $name [liberty_items [liberty_body [lindex $top 0 2]] $path]]
}

# Two-input view of nand3_1 (B and C tied) for ABC, which matches no
# three-input cell to a two-input node and fails on a library without one.
# The view is mapped back onto nand3_1 before the netlist is written.
proc nand2_view {cell_text} {
    set kept {}
    foreach item [liberty_items [liberty_body $cell_text] nand3_1] {
        lassign $item kind header text
        if {$header eq {pin ("C")}} continue
        if {$header eq {pin ("Y")}} {
            set pin {}
            foreach pin_item [liberty_items [liberty_body $text] "nand3_1 pin Y"] {
                lassign $pin_item pin_kind pin_header pin_text
                if {$pin_kind eq "attribute" && [string match "function *" $pin_text]} {
                    set pin_text {function : "(!A) | (!B)";}
                }
                if {$pin_header eq {timing ()} && [regexp {related_pin\s*:\s*"C"} $pin_text]} continue
                lappend pin $pin_text
            }
            set text "pin (\"Y\") \{\n[join $pin \n]\n\}"
        }
        lappend kept $text
    }
    return "cell (\"nand3_1_as_nand2\") \{\n[join $kept \n]\n\}"
}

# Merge; headers must agree and a shared template must be the same text
proc merge_liberty {paths merged_path merged_name} {
    set header_items {}
    set shared {}
    set cells {}
    set first ""
    foreach path $paths {
        lassign [liberty_file $path] name items
        set file_header {}
        foreach item $items {
            lassign $item kind header text
            if {[string match "cell *" $header]} {
                if {[info exists cell_file($header)]} {
                    error "map: $header is in both $cell_file($header) and $path"
                }
                set cell_file($header) $path
                lappend cells $text
                if {$header eq {cell ("sky130_fd_sc_hd__nand3_1")}} {
                    lappend cells [nand2_view $text]
                }
            } elseif {$kind eq "group" && [string match "*_template *" $header]} {
                if {![info exists template($header)]} {
                    set template($header) $text
                    lappend shared $text
                } elseif {$template($header) ne $text} {
                    error "map: $header differs between $first and $path"
                }
            } else {
                lappend file_header $text
            }
        }
        if {$first eq ""} {
            set header_items $file_header
            set first $path
        } elseif {$file_header ne $header_items} {
            error "map: the library header of $path differs from that of $first"
        }
    }

    set channel [open $merged_path w]
    puts $channel "library (\"$merged_name\") \{"
    puts $channel [join [concat $header_items $shared $cells] \n]
    puts $channel "\}"
    close $channel
}
