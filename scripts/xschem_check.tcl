# Netlists each drawn schematic with the kit's xschemrc and compares it with its SPICE cell by netgen.
set root [file normalize [file join [file dirname [info script]] ..]]
set schematics [file join $root xschem]
set spice_cells [file join $root cells]
set work [file join $root build xschem]
set setup [file join $root scripts netgen_schematic.tcl]
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -schematics { set schematics [file normalize [lindex $argv [incr index]]] }
        -cells      { set spice_cells [file normalize [lindex $argv [incr index]]] }
        -work       { set work [file normalize [lindex $argv [incr index]]] }
        default     { lappend cells $word }
    }
}
if {![llength $cells]} {
    puts stderr "usage: tclsh scripts/xschem_check.tcl ?-schematics dir? ?-cells dir? ?-work dir? cell ..."
    exit 2
}

# tools and kit
set missing {}
foreach tool {xschem netgen} {
    if {[auto_execok $tool] eq ""} {
        lappend missing "$tool is not installed"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    lappend missing "PDK_ROOT is not set"
} else {
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        lappend missing "no xschemrc at $rcfile"
    }
}
if {[llength $missing]} {
    foreach problem $missing {
        puts "FAIL xschem: $problem"
    }
    puts "xschem: 0 passed, [llength $cells] failed"
    exit 1
}

# xschem needs $HOME/.xschem and CI runs with an empty HOME, so xschem gets a home of its own under
# build/. That also keeps user settings out of the netlists.
file mkdir $work
set env(HOME) [file join $work home]
file mkdir [file join $env(HOME) .xschem]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ports in order, every device with its nf, and names used twice, from one .subckt
proc read_subckt {path cell} {
    regsub -all {\n\+} [read_file $path] " " text
    set inside 0
    set ports {}
    set devices {}
    set repeated {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $devices $repeated]
        } elseif {$inside && [string match {x*} $first]} {
            set fingers 1
            regexp -nocase {\snf\s*=\s*(\S+)} $line -> fingers
            if {[dict exists $devices [lindex $words 0]]} {
                lappend repeated [lindex $words 0]
            }
            dict set devices [lindex $words 0] $fingers
        }
    }
    error "no complete .subckt $cell in $path"
}

# xschem's own complaints, such as a pin whose direction differs between symbol and schematic
proc log_errors {path} {
    set lines {}
    if {[file readable $path]} {
        foreach line [split [read_file $path] \n] {
            if {[string match -nocase *error* $line]} {
                lappend lines "  [string trim $line]"
            }
        }
    }
    return $lines
}

# problems that netgen's report names, or the reason it cannot be read
proc read_report {path} {
    if {![file readable $path]} {
        return [list "netgen wrote no report ($path)"]
    }
    set text [read_file $path]
    set results [regexp -all -inline {Final result:\s*([^\n]*)} $text]
    if {![llength $results]} {
        return [list "netgen's report has no final result ($path)"]
    }
    set problems {}
    set final [string trim [lindex $results end]]
    if {$final ne "Circuits match uniquely."} {
        lappend problems "netgen: $final (circuit1 is the schematic, circuit2 the SPICE)"
        set start [lindex [regexp -all -inline -indices {Subcircuit summary:} $text] end 0]
        foreach line [split [string range $text $start end] \n] {
            if {[string trim $line] ne "" && ![string match ---* $line] && ![string match "Final result:*" $line]} {
                lappend problems "  [string trimright $line]"
            }
        }
    }
    if {[regexp {Property errors were found} $text]} {
        lappend problems "netgen: property errors (circuit1 is the schematic, circuit2 the SPICE)"
        foreach line [split $text \n] {
            if {[regexp {circuit1: .*circuit2: |has no matching property| vs\. } $line]} {
                lappend problems "  [string trim $line]"
            }
        }
    }
    return $problems
}

proc check_cell {cell} {
    global schematics spice_cells work setup rcfile
    set schematic [file join $schematics $cell.sch]
    set spice [file join $spice_cells $cell.spice]
    set netlist [file join $work $cell.spice]
    set report [file join $work $cell.netgen.out]
    if {![file exists $schematic]} {
        return [list "no schematic $schematic"]
    }
    file delete $netlist $report

    # netlist
    set log [file join $work $cell.xschem.log]
    file delete $log
    # Undo stays in memory, so parallel runs share no undo files. top_is_subckt writes the .subckt
    # line that netgen and the port check read.
    set command [list xschem -n -s -q -x -l $log --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $work --netlist_filename $cell.spice $schematic]
    if {[catch {exec {*}$command 2>@1} message]} {
        return [concat [list "xschem failed: $message"] [log_errors $log]]
    }
    if {![file exists $netlist]} {
        return [concat [list "xschem wrote no netlist ($netlist)"] [log_errors $log]]
    }

    # port order, device names and nf
    set problems {}
    if {[catch {
        lassign [read_subckt $netlist $cell] drawn_ports drawn_devices drawn_repeated
        lassign [read_subckt $spice $cell] spice_ports spice_devices spice_repeated
    } message]} {
        return [list $message]
    }
    foreach name $drawn_repeated {
        lappend problems "device $name is named twice in the schematic"
    }
    foreach name $spice_repeated {
        lappend problems "device $name is named twice in the SPICE"
    }
    if {$drawn_ports ne $spice_ports} {
        lappend problems "port order: schematic ($drawn_ports), SPICE ($spice_ports)"
    }
    set drawn_names [lsort [dict keys $drawn_devices]]
    set spice_names [lsort [dict keys $spice_devices]]
    if {$drawn_names ne $spice_names} {
        foreach name $drawn_names {
            if {$name ni $spice_names} {
                lappend problems "device $name is not in the SPICE"
            }
        }
        foreach name $spice_names {
            if {$name ni $drawn_names} {
                lappend problems "device $name is not in the schematic"
            }
        }
    }
    dict for {name fingers} $drawn_devices {
        if {[dict exists $spice_devices $name] && $fingers != [dict get $spice_devices $name]} {
            lappend problems "$name nf: schematic $fingers, SPICE [dict get $spice_devices $name]"
        }
    }

    # devices, nets and sizes
    set here [pwd]
    cd $work
    set failed [catch {
        exec netgen -batch lvs [list $netlist $cell] [list $spice $cell] $setup $report \
            >& [file join $work $cell.netgen.log]
    } message]
    cd $here
    if {$failed} {
        lappend problems "netgen failed: $message"
    }
    return [concat $problems [read_report $report]]
}

set passed 0
set failed 0
foreach cell $cells {
    set problems [check_cell $cell]
    if {[llength $problems]} {
        puts "FAIL $cell"
        foreach problem $problems {
            puts "     $problem"
        }
        incr failed
    } else {
        puts "ok   $cell"
        incr passed
    }
}
puts "xschem: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
