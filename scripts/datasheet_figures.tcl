# Figures of the datasheet sweeps' runs, read from their logs

proc fail {message} {
    puts stderr "datasheet sweeps: $message"
    exit 1
}

# figures printed as "name = number" in a run's logs
proc read_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} continue
            if {[dict exists $figures $name]} { fail "$path prints $name twice" }
            dict set figures $name $value
        }
        close $handle
    }
    return $figures
}

proc figure {run name} {
    if {![dict exists $run $name]} { fail "[dict get $run folder] printed no $name" }
    set value [dict get $run $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "[dict get $run folder] printed $name = $value"
    }
    return $value
}

# the runs in a sweep's folder, matched to the values asked for by the figure they print
proc collect {bench folder values key} {
    set runs [dict create]
    foreach log [glob -nocomplain [file join $folder spec $bench * run.log]] {
        set run [read_figures [file dirname $log]]
        dict set run folder [file dirname $log]
        set printed [figure $run $key]
        set match {}
        foreach value $values {
            if {abs($printed - $value) <= 1e-6 * max(abs($value), 1e-3)} { set match $value }
        }
        if {$match eq {}} continue
        if {[dict exists $runs $match]} { fail "two runs printed $key = $printed in $folder" }
        dict set runs $match $run
    }
    foreach value $values {
        if {![dict exists $runs $value]} { fail "no run of $bench in $folder printed $key = $value" }
    }
    return $runs
}

# largest C_add up to which the stepping channel wins at every point, and the first loss
proc settle_limit {runs} {
    set limit {}
    foreach cadd [lsort -real [dict keys $runs]] {
        if {[figure [dict get $runs $cadd] step_wins] < 1} { return [list $limit $cadd] }
        set limit $cadd
    }
    return [list $limit {}]
}

proc csv_field {text} {
    if {[string match {*[,"]*} $text]} { return "\"[string map {\" \"\"} $text]\"" }
    return $text
}
