# Charge noise over one ramp and the fg reset's kT/C, from the mirror noise deck: tclsh scripts/noise_estimate.tcl [RAW LOG]
# Run as the bench's post step it reads noise.raw and run.log in $SIGNOFF_DIR.

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

proc fail {message} {
    puts stderr "noise estimate: $message"
    exit 1
}

proc number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        fail "$what is not a finite number: $text"
    }
    return $text
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ASCII rawfile of the noise1 plot
proc read_raw {path} {
    set text [slurp $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]} { fail "$path has no variable count" }
    if {![regexp {No\. Points:\s*(\d+)} $text -> points]} { fail "$path has no point count" }
    if {![regexp {\nVariables:\s*\n(.*?)\nValues:\s*\n(.*)$} $text -> header body]} {
        fail "$path has no Variables or Values section"
    }
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] < 2} { fail "$path: unparsed variable line: $line" }
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} { fail "$path lists [llength $names] variables, not $count" }
    set tokens [regexp -all -inline {\S+} $body]
    if {[llength $tokens] != $points * ($count + 1)} {
        fail "$path holds [llength $tokens] numbers, not $points points of $count variables"
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] != $point} { fail "$path: point $point is out of order" }
        incr position
        foreach name $names {
            dict lappend columns $name [number [lindex $tokens $position] "$path: $name"]
            incr position
        }
    }
    return $columns
}

# figures the deck printed
proc read_log {path names} {
    set text [slurp $path]
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} { fail "$path has no single line '$name = ...'" }
        dict set figures $name [number [lindex $found 1] "$path: $name"]
    }
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> celsius]} { fail "$path gives no temperature" }
    dict set figures temp_c [number $celsius "$path: temperature"]
    return $figures
}

# density between two points on a power law
proc density_at {freqs density f} {
    set last [expr {[llength $freqs] - 1}]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs $last]} { fail "$f Hz lies outside the spectrum" }
    for {set i 0} {$i < $last} {incr i} {
        if {$f <= [lindex $freqs [expr {$i + 1}]]} break
    }
    lassign [lrange $freqs $i [expr {$i + 1}]] f1 f2
    lassign [lrange $density $i [expr {$i + 1}]] s1 s2
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
    }
    return [expr {$s1 * pow($f / $f1, log($s2 / $s1) / log($f2 / $f1))}]
}

# integral of S(f) |sin(pi f T) / (pi f)|^2 from the first point up
# Each interval is cut into pieces of a sixteenth of the kernel's ripple. Past the last point the
# density is held and the ripple averages to one half.
proc window_integral {freqs density ramp} {
    global pi
    set total 0.0
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        lassign [lrange $freqs $i [expr {$i + 1}]] f1 f2
        lassign [lrange $density $i [expr {$i + 1}]] s1 s2
        set pieces [expr {max(8, int(ceil(($f2 - $f1) * $ramp * 16)))}]
        set width [expr {($f2 - $f1) / $pieces}]
        set slope [expr {$s1 > 0 && $s2 > 0 ? log($s2 / $s1) / log($f2 / $f1) : 0}]
        for {set j 0} {$j < $pieces} {incr j} {
            set f [expr {$f1 + ($j + 0.5) * $width}]
            if {$s1 > 0 && $s2 > 0} {
                set s [expr {$s1 * pow($f / $f1, $slope)}]
            } else {
                set s [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
            }
            set kernel [expr {pow(sin($pi * $f * $ramp) / ($pi * $f), 2)}]
            set total [expr {$total + $s * $kernel * $width}]
        }
    }
    set f_top [lindex $freqs $last]
    return [expr {$total + [lindex $density $last] / (2 * $pi * $pi * $f_top)}]
}

if {[llength $argv] == 2} {
    lassign $argv raw_path log_path
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set raw_path [file join $env(SIGNOFF_DIR) noise.raw]
    set log_path [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: tclsh scripts/noise_estimate.tcl RAW LOG, or as a post step with SIGNOFF_DIR set"
}

set columns [read_raw $raw_path]
set deck [read_log $log_path {input_ua ramp_ns dif_v fg_pf}]
foreach name {frequency onoise_spectrum} {
    if {![dict exists $columns $name]} { fail "$raw_path has no $name" }
}

# total and flicker densities in A^2/Hz
set freqs [dict get $columns frequency]
if {[llength $freqs] < 2} { fail "$raw_path has fewer than two points" }
for {set i 1} {$i < [llength $freqs]} {incr i} {
    if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]] || [lindex $freqs 0] <= 0} {
        fail "$raw_path: frequencies do not rise from above zero"
    }
}
set flicker_names [lsearch -all -inline -regexp [dict keys $columns] {^onoise.*[._]1overf$}]
if {$flicker_names eq {}} { fail "$raw_path has no flicker contribution" }
set total {}
set flicker {}
set white {}
for {set i 0} {$i < [llength $freqs]} {incr i} {
    set all [expr {pow([lindex [dict get $columns onoise_spectrum] $i], 2)}]
    set part 0.0
    foreach name $flicker_names {
        set part [expr {$part + pow([lindex [dict get $columns $name] $i], 2)}]
    }
    if {$part > $all * (1 + 1e-9)} {
        fail "$raw_path: flicker exceeds the total at [lindex $freqs $i] Hz"
    }
    lappend total $all
    lappend flicker $part
    lappend white [expr {max(0.0, $all - $part)}]
}

# charge over the ramp
# The white part also takes the band below the first point, where the window is flat at T^2.
# Flicker below the first point is left out: it drifts like an offset over many frames.
set ramp [expr {[dict get $deck ramp_ns] * 1e-9}]
set current [expr {[dict get $deck input_ua] * 1e-6}]
if {$ramp <= 0 || $current <= 0} { fail "ramp and input current must be positive" }
set f_low [lindex $freqs 0]
set white_variance [expr {[window_integral $freqs $white $ramp] + [lindex $white 0] * $ramp * $ramp * $f_low}]
set flicker_variance [window_integral $freqs $flicker $ramp]
set charge [expr {$current * $ramp}]
set white_pct [expr {sqrt($white_variance) / $charge * 100}]
set flicker_pct [expr {sqrt($flicker_variance) / $charge * 100}]

# flicker corner: first point where flicker falls under the rest
set corner_khz -1
for {set i 0} {$i < [llength $freqs]} {incr i} {
    if {[lindex $flicker $i] <= [lindex $white $i]} {
        set corner_khz [expr {[lindex $freqs $i] / 1e3}]
        break
    }
}

# fg reset
set fg_farad [expr {[dict get $deck fg_pf] * 1e-12}]
set dif [dict get $deck dif_v]
if {$fg_farad <= 0 || $dif <= 0} { fail "fg capacitance and V_dif must be positive" }
set ktc_v [expr {sqrt($boltzmann * ([dict get $deck temp_c] + 273.15) / $fg_farad)}]
set ktc_pct [expr {$ktc_v / $dif * 100}]

set channel_pct [expr {sqrt($white_pct ** 2 + $flicker_pct ** 2 + $ktc_pct ** 2)}]

puts [format "density_1khz_pa = %.6g" [expr {sqrt([density_at $freqs $total 1e3]) * 1e12}]]
puts [format "density_1mhz_pa = %.6g" [expr {sqrt([density_at $freqs $total 1e6]) * 1e12}]]
puts [format "flicker_corner_khz = %.6g" $corner_khz]
puts [format "ramp_charge_fc = %.6g" [expr {$charge * 1e15}]]
puts [format "white_charge_fc = %.6g" [expr {sqrt($white_variance) * 1e15}]]
puts [format "flicker_charge_fc = %.6g" [expr {sqrt($flicker_variance) * 1e15}]]
puts [format "white_pct = %.6g" $white_pct]
puts [format "flicker_pct = %.6g" $flicker_pct]
puts [format "ktc_uv = %.6g" [expr {$ktc_v * 1e6}]]
puts [format "ktc_pct = %.6g" $ktc_pct]
puts [format "channel_noise_pct = %.6g" $channel_pct]
puts [format "pair_noise_pct = %.6g" [expr {sqrt(2) * $channel_pct}]]
