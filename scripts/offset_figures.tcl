# Offset budget: mismatch groups, switched netlists, deck times and spreads

# groups of one channel: key, label, then cell and devices
set offset_groups {
    {mirror_bottom "mirror bottom pair" {wta8_mirror {XM1 XM3}}}
    {trip_nfet "trip nfet MN" {wta8_qfg {XMN}}}
    {steering "steering switches" {wta8_steer {XM1 XM2}}}
    {mirror_top "mirror top pair" {wta8_mirror {XM2 XM4}}}
    {chain_cut "chain first stage and cut gate"
        {wta8_qfg {XN1 XP1 XPS XCN1 XCN2 XCN3 XCN4 XCP1 XCP2 XCP3 XCP4}}}
    {pullup "pull-up pfets" {wta8_qfg {XMP1 XMP2}}}
    {trickle "trickle" {wta8_line {XT}}}
    {mim "MIM capacitors" {wta8_qfg {XC1 XC3 XC2 XCL}}}
    {resets "resets and pseudo-resistor" {wta8_qfg {XRP XRN XRX XPR}}}
    {line_buffer "line buffer" {wta8_line {XB}}}
    {chain_rest "later chain stages and win buffer"
        {wta8_qfg {XN2 XP2 XN3 XP3} wta8_buffer {XM1 XM2 XM3 XM4 XM5 XM6}}}
}

# The bias branch feeds every trickle gate of a core alike, so its mismatch is no channel offset and
# stays off in every deck.
set offset_common_cells {wta8_bias}

set offset_off_mult 1e12

proc group_keys {} {
    lmap group $::offset_groups { lindex $group 0 }
}

proc group_label {key} {
    foreach group $::offset_groups {
        if {[lindex $group 0] eq $key} { return [lindex $group 1] }
    }
    error "no group $key"
}

# "cell/device" names of a group
proc group_devices {key} {
    foreach group $::offset_groups {
        lassign $group name label members
        if {$name ne $key} continue
        set devices {}
        foreach {cell names} $members {
            foreach device $names { lappend devices $cell/$device }
        }
        return $devices
    }
    error "no group $key"
}

# Statements of a SPICE text with continuation lines joined, each as {cell line}; cell is the subcircuit
# around the line, or empty at the top level
proc netlist_statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $statements]} {
            lassign [lindex $statements end] cell previous
            lset statements end [list $cell "$previous [string range [string trimleft $line] 1 end]"]
            continue
        }
        lappend statements [list "" $line]
    }
    set cell ""
    set result {}
    foreach statement $statements {
        set line [lindex $statement 1]
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} { error "subcircuit [lindex $words 1] opens inside $cell" }
            set cell [lindex $words 1]
            lappend result [list "" $line]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$cell eq ""} { error ".ends outside a subcircuit" }
            lappend result [list "" $line]
            set cell ""
            continue
        }
        lappend result [list $cell $line]
    }
    if {$cell ne ""} { error "subcircuit $cell has no .ends" }
    return $result
}

# kit devices of the netlist as a dict of "cell/device" to the line
proc netlist_devices {text} {
    set devices [dict create]
    foreach statement [netlist_statements $text] {
        lassign $statement cell line
        if {$cell eq "" || ![regexp -nocase {^\s*X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model ""
        foreach word $words {
            if {[string first = $word] < 0} { set model $word }
        }
        if {![string match -nocase sky130_fd_pr__* $model]} {
            error "[lindex $words 0] of $cell is $model, not a kit device"
        }
        set key $cell/[lindex $words 0]
        if {[dict exists $devices $key]} { error "$key is in the netlist twice" }
        dict set devices $key $line
    }
    return $devices
}

# Every device of the channel's cells in exactly one group, every group device in the netlist, and
# the common cells present. Returns the dict of devices.
proc check_groups {text} {
    set devices [netlist_devices $text]
    set cells {}
    set owner [dict create]
    foreach key [group_keys] {
        foreach device [group_devices $key] {
            if {![dict exists $devices $device]} { error "$device of group $key is not in the netlist" }
            if {[dict exists $owner $device]} {
                error "$device is in groups [dict get $owner $device] and $key"
            }
            dict set owner $device $key
            set cell [lindex [split $device /] 0]
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    foreach cell $::offset_common_cells {
        if {![llength [dict filter $devices key $cell/*]]} { error "cell $cell is not in the netlist" }
        if {$cell in $cells} { error "cell $cell is common and in a group as well" }
    }
    dict for {device line} $devices {
        set cell [lindex [split $device /] 0]
        if {$cell in $cells && ![dict exists $owner $device]} { error "$device is in no group" }
    }
    return $devices
}

# The netlist with the mismatch of every device outside the groups listed switched off: mult becomes
# a huge number, which divides the draw away and changes nothing else in the kit's models.
proc switch_mismatch {text groups_on} {
    set devices [check_groups $text]
    set on {}
    foreach key $groups_on {
        if {$key ni [group_keys]} { error "no group $key" }
        lappend on {*}[group_devices $key]
    }
    set lines {}
    foreach statement [netlist_statements $text] {
        lassign $statement cell line
        if {$cell eq "" || ![regexp -nocase {^\s*X} $line]} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {"$cell/[lindex $words 0]" in $on} {
            lappend lines $line
            continue
        }
        set found [lsearch -all -regexp $words {(?i)^mult=}]
        if {[llength $found] > 1} { error "$cell/[lindex $words 0] has mult twice" }
        if {[llength $found]} {
            lset words [lindex $found 0] mult=$::offset_off_mult
        } else {
            lappend words mult=$::offset_off_mult
        }
        lappend lines [join $words]
    }
    return [join $lines \n]
}

# A copy of the corner's header with the deck's own seed and the mismatch switch
proc deck_header {text seed mismatch} {
    foreach {pattern what} {{(?im)^\.option\s+seed=\d+} seed {(?im)^\.param\s+MC_MM_SWITCH=\S+\s*$} MC_MM_SWITCH} {
        set count [llength [regexp -all -inline $pattern $text]]
        if {$count != 1} { error "the header sets $what $count times, not once" }
    }
    regsub -line -nocase {^(\.option\s+seed=)\d+} $text \\1$seed text
    regsub -line -nocase {^(\.param\s+MC_MM_SWITCH=)\S+\s*$} $text \\1[expr {$mismatch ? 1 : 0}] text
    return $text
}

# a finite number as ngspice prints it; nan and inf are not
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The times from the window start to each fb fall (ns) that a deck log prints for its channels
proc deck_times {text count} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|failed!} $line]} {
            error "the run failed: [string trim $line]"
        }
    }
    set times {}
    for {set channel 0} {$channel < $count} {incr channel} {
        set found [regexp -all -inline -line "^\\s*window_ns_$channel\\s*=\\s*(\\S*)\\s*$" $text]
        if {![llength $found]} { error "window_ns_$channel not printed" }
        if {[llength $found] > 2} { error "window_ns_$channel printed twice" }
        set value [lindex $found 1]
        if {![is_number $value] || $value <= 0} {
            error "window_ns_$channel is not a time: $value"
        }
        lappend times $value
    }
    foreach {line number} [regexp -all -inline -line {^\s*window_ns_(\d+)\s*=} $text] {
        if {$number >= $count} { error "window_ns_$number is beyond the deck's $count channels" }
    }
    return $times
}

# Sigma of the channels' times as an input offset in % of the current, where 1% more current is
# nominal - high ns earlier. Each deck's channels spread about their own mean, so a shift that a deck's
# time steps give all its channels alike drops out; the variance is pooled over the decks.
proc offset_sigma_pct {decks nominal_ns high_ns} {
    foreach value [list $nominal_ns $high_ns {*}[concat {*}$decks]] {
        if {![is_number $value]} { error "not a number: $value" }
    }
    set sensitivity [expr {$nominal_ns - $high_ns}]
    if {$sensitivity <= 0} {
        error "the time at 1.01 uA ($high_ns ns) is not shorter than at 1.00 uA ($nominal_ns ns)"
    }
    set sum 0.0
    set freedom 0
    foreach times $decks {
        set count [llength $times]
        if {$count < 2} { error "a deck of $count channels gives no spread" }
        set mean [expr {[tcl::mathop::+ {*}$times] / double($count)}]
        foreach value $times { set sum [expr {$sum + ($value - $mean) ** 2}] }
        incr freedom [expr {$count - 1}]
    }
    if {!$freedom} { error "no decks" }
    return [expr {sqrt($sum / $freedom) / $sensitivity}]
}

# mean time of the decks' channels as an offset from the nominal time, in %
proc offset_shift_pct {decks nominal_ns high_ns} {
    set times [concat {*}$decks]
    if {![llength $times]} { error "no times" }
    set mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
    return [expr {($mean - $nominal_ns) / ($nominal_ns - $high_ns)}]
}
