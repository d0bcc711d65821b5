# Figures of a run log read strictly: a failure line, an unknown, repeated, unreadable or missing
# figure calls the caller's fail.

# name_pattern captures a figure's name and its value
proc strict_figures {path known fail_pattern {name_pattern {^\s*(\w+)\s*=(.*)$}}} {
    if {[catch {open $path} handle]} { fail "no run log $path" }
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase $fail_pattern $line]} {
            close $handle
            fail "the run failed: $path: [string trim $line]"
        }
        if {![regexp $name_pattern $line -> name value]} continue
        set value [string trim $value]
        if {$name ni $known} {
            close $handle
            fail "$path prints $name, which the table does not list"
        }
        if {![regexp $number $value]} {
            close $handle
            fail "cannot parse $path: $line"
        }
        if {[dict exists $figures $name]} {
            close $handle
            fail "$path prints $name twice"
        }
        dict set figures $name $value
    }
    close $handle
    foreach name $known {
        if {![dict exists $figures $name]} { fail "$path has no $name" }
    }
    return $figures
}
