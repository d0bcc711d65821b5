# Offset budget of one channel at one corner, group by group, on the schematic leaf cells
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts offset_figures.tcl]

proc fail {message} {
    puts stderr "offset budget: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)]} { fail "$name is not set; run this through signoff" }
}
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

set channels_per_deck 16
set jobs 2
set window_start_ns 20
set release_ns 23
set edge_ns 0.3
set nominal_ua 1.00
set high_ua 1.01

proc read_text {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# seeds of this corner's decks
set seeds {}
foreach line [split [read_text [file join $root tests cases offset seeds.txt]] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] ne $corner} continue
    if {[llength $seeds]} { fail "corner $corner has two seed lines" }
    set seeds [lrange $words 1 end]
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed <= 0} { fail "seed $seed of $corner is not a positive integer" }
    }
}
if {![llength $seeds]} { fail "no seeds for corner $corner" }
set channels [expr {[llength $seeds] * $channels_per_deck}]

# headers and cell copies
set header [read_text $::env(SIGNOFF_HEADER)]
# The decks draw their own samples from the seed list, so signoff's samples would only repeat them.
if {![regexp -line -nocase {^\.param\s+MC_MM_SWITCH=0\s*$} $header]} {
    fail "the header is a sample's; run without --samples, the decks set their own seeds"
}
set netlist [read_text $::env(SIGNOFF_NETLIST)]
if {[catch {
    check_groups $netlist
    write_text [file join $dir header_nominal.spice] [deck_header $header 1 0]
    foreach seed $seeds {
        write_text [file join $dir header_seed$seed.spice] [deck_header $header $seed 1]
    }
    write_text [file join $dir cells_none.spice] [switch_mismatch $netlist {}]
    write_text [file join $dir cells_all.spice] [switch_mismatch $netlist [group_keys]]
    foreach key [group_keys] {
        write_text [file join $dir cells_$key.spice] [switch_mismatch $netlist [list $key]]
    }
} message]} {
    fail $message
}

# steering switch size, for the table
set devices [netlist_devices $netlist]
foreach {name key} {w W l L} {
    if {![regexp -nocase "\\s$key=(\[0-9.eE+-]+)" [dict get $devices wta8_steer/XM1] -> steer_$name]} {
        fail "no $key on the steering switch XM1"
    }
}

# One deck: a channel for each current, all from the same control lines
proc write_deck {name header cells currents tstop_ns} {
    global dir root vdd window_start_ns release_ns edge_ns
    set half [expr {$vdd / 2.0}]
    set start ${window_start_ns}n
    set start_edge [expr {$window_start_ns + $edge_ns}]n
    set release ${release_ns}n
    set release_edge [expr {$release_ns + $edge_ns}]n
    set lines [list "offset budget deck $name" \
        ".include [file join $dir $header]" \
        ".include [file join $dir $cells]" \
        ".include [file join $root cells wta8_channel.spice]" \
        ".option num_threads=1 noinit" \
        "" \
        "Vdd vdd 0 {vdd}" \
        "Vpre vpre_source 0 {vpre}" \
        "Xbias tbias vdd 0 wta8_bias" \
        "" \
        "* bench lines through 1 kohm: the resets open at the window start, the steering 3 ns later" \
        "Vrst rst_source 0 pwl(0 {vdd} $start {vdd} $start_edge 0)" \
        "Vrst_b rst_b_source 0 pwl(0 0 $start 0 $start_edge {vdd})" \
        "Vsteer steer_source 0 pwl(0 {vdd} $release {vdd} $release_edge 0)" \
        "Vsteer_b steer_b_source 0 pwl(0 0 $release 0 $release_edge {vdd})" \
        "Vlift lift_source 0 0"]
    set index 0
    foreach current $currents {
        lappend lines "" "* channel $index" \
            "Iin$index 0 iin$index ${current}u" \
            "Rn$index iin$index 0 100meg" \
            "Cn$index iin$index 0 100f"
        foreach net {rst rst_b steer steer_b lift vpre} {
            lappend lines "R${net}$index ${net}_source ${net}$index 1k"
        }
        lappend lines "Xch$index iin$index win$index fb$index steer$index steer_b$index lift$index rst$index\
            rst_b$index tbias vpre$index vdd 0 wta8_channel" \
            "Cw$index win$index 0 20f"
        incr index
    }
    set saved {}
    for {set channel 0} {$channel < $index} {incr channel} { lappend saved v(fb$channel) }
    lappend lines "" ".save $saved" ".control" "set num_threads=1" "tran 0.5n ${tstop_ns}n"
    for {set channel 0} {$channel < $index} {incr channel} {
        # a failed measure keeps the -1, so the time comes out negative
        lappend lines "let fall_$channel = -1" \
            "meas tran fall_$channel when v(fb$channel)=$half fall=1" \
            "let window_ns_$channel = fall_$channel * 1e9 - $window_start_ns" \
            "print window_ns_$channel"
    }
    lappend lines ".endc" ".end"
    write_text [file join $dir $name.sp] [join $lines \n]
    return [file join $dir $name.sp]
}

# Decks two at a time; each log is written beside its deck
proc collect {channel log deck} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failures "[file tail $deck]: $message"
    }
    close $log
    incr ::running -1
}

proc run_decks {decks} {
    set ::running 0
    set ::failures {}
    set queue $decks
    while {[llength $queue] || $::running} {
        while {$::running < $::jobs && [llength $queue]} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $channel -blocking 0
            set log [open [file rootname $deck].log w]
            fileevent $channel readable [list collect $channel $log $deck]
            incr ::running
        }
        vwait ::running
    }
    if {[llength $::failures]} { fail "ngspice failed: [join $::failures {; }]" }
}

proc deck_log_times {deck count} {
    if {[catch {deck_times [read_text [file rootname $deck].log] $count} times]} {
        fail "[file tail $deck]: $times"
    }
    return $times
}

# sensitivity without mismatch
set deck [write_deck sensitivity header_nominal.spice cells_none.spice [list $nominal_ua $high_ua] 1500]
run_decks [list $deck]
lassign [deck_log_times $deck 2] nominal_ns high_ns
if {$nominal_ns <= $high_ns} { fail "1.01 uA ($high_ns ns) is not faster than 1.00 uA ($nominal_ns ns)" }
# room for offsets of many sigma
set tstop_ns [expr {round($window_start_ns + 1.3 * $nominal_ns + 20)}]

# groups one at a time, every group, and no group on one seed as a check of the switching
set currents [lrepeat $channels_per_deck $nominal_ua]
foreach configuration [list {*}[group_keys] all] {
    set deck_seeds($configuration) $seeds
}
set deck_seeds(none) [lrange $seeds 0 0]
set decks {}
foreach configuration [array names deck_seeds] {
    foreach seed $deck_seeds($configuration) {
        lappend decks [write_deck ${configuration}_seed$seed header_seed$seed.spice cells_$configuration.spice \
            $currents $tstop_ns]
    }
}
run_decks [lsort $decks]

proc deck_group {configuration} {
    global deck_seeds channels_per_deck dir
    lmap seed $deck_seeds($configuration) {
        deck_log_times [file join $dir ${configuration}_seed$seed.sp] $channels_per_deck
    }
}

proc spread {configuration} {
    global nominal_ns high_ns
    if {[catch {offset_sigma_pct [deck_group $configuration] $nominal_ns $high_ns} sigma]} {
        fail "$configuration: $sigma"
    }
    return $sigma
}

# A draw left on by the switching would spread the channels, and mult acting on anything but the draw
# would move them all; the 0.05% allows for the time steps of a deck of other channels.
set switched_off [spread none]
set switched_shift [offset_shift_pct [deck_group none] $nominal_ns $high_ns]
if {$switched_off > 0.001} { fail "every group off still spreads by $switched_off%" }
if {abs($switched_shift) > 0.05} { fail "every group off moves the time by $switched_shift% from the nominal deck" }

puts "channels = $channels"
puts "steer_w_um = $steer_w"
puts "steer_l_um = $steer_l"
puts "nominal_ns = [format %.4f $nominal_ns]"
puts "high_ns = [format %.4f $high_ns]"
puts "sensitivity_ns = [format %.4f [expr {$nominal_ns - $high_ns}]]"
puts "none_pct = [format %.5f $switched_off]"
puts "none_shift_pct = [format %.5f $switched_shift]"
set squares 0.0
foreach key [group_keys] {
    set sigma [spread $key]
    set squares [expr {$squares + $sigma ** 2}]
    puts "${key}_pct = [format %.5f $sigma]"
}
set total [spread all]
puts "all_pct = [format %.5f $total]"
puts "pair_pct = [format %.5f [expr {$total * sqrt(2)}]]"
puts "groups_rss_pct = [format %.5f [expr {sqrt($squares)}]]"
