# Stand-in decks for the tests of the decks' own readings: edits of a known deck, its runs and the
# checks of their figures. A test sets label and work before it calls these.
source [file join [file dirname [info script]] check.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# text with each {from to} edit made, or an exit when an edit matches nothing
proc edited_text {text name edits} {
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            puts stderr "$::label: the edit for $name matched nothing: $from"
            exit 1
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc write_deck {name text} {
    set handle [open [file join $::work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# the log of one deck and the figures that it printed as numbers
proc run_deck {name} {
    set crashed [catch {exec ngspice -b [file join $::work $name.sp] 2>@1} log]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    return [list $log $figures $crashed]
}

# figures against their known values, each {value tolerance} or a value with the default tolerance,
# and no ngspice error
proc expect {name wanted {tolerance 0.01}} {
    lassign [run_deck $name] log figures crashed
    set problems {}
    if {$crashed || [regexp -line {^.*Error.*$} $log line]} {
        lappend problems [expr {$crashed ? "ngspice failed" : $line}]
    }
    dict for {figure want} $wanted {
        lassign $want value allowed
        if {$allowed eq ""} { set allowed $tolerance }
        if {![dict exists $figures $figure]} {
            lappend problems "$figure not printed"
        } elseif {abs([dict get $figures $figure] - $value) > $allowed} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    check $name [expr {[llength $problems] == 0}] [join $problems {; }]
}

# an ngspice error naming the vector, and none of the figures that would read it
proc expect_error {name vector {unprinted {}}} {
    lassign [run_deck $name] log figures
    set pattern "Error: RHS \"v\\([string map {. \\.} $vector]\\)"
    set printed {}
    foreach figure $unprinted {
        if {[dict exists $figures $figure]} {
            lappend printed $figure
        }
    }
    check $name [expr {[regexp $pattern $log] && [llength $printed] == 0}] "error for $vector: [regexp $pattern $log], printed: $printed"
}
