# tbias excursion: benches/common/excursion.ctl on a stand-in line of known swing in each frame
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set work [file join $root build tbias_tests]
file delete -force $work
file mkdir $work

set handle [open [file join $root tests cases tbias known.sp]]
set known [read $handle]
close $handle
set control ".control\nset num_threads=1\ntran 1n 4u\nlinearize\nlet period = 1u\nlet nframes = 4\n.include $root/benches/common/excursion.ctl\n.endc\n.end\n"

proc run {name edits} {
    global known control work
    set text $known$control
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            puts stderr "tbias: the edit for $name matched nothing: $from"
            exit 1
        }
        set text [string map [list $from $to] $text]
    }
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)$" $log -> value] && [string is double -strict $value]} { return $value }
    return {}
}

# the largest frame after the first, in both orders
set log [run known {}]
set value [figure $log excursion_mv]
check known [expr {$value ne {} && abs($value - 1.0) < 0.02}] "excursion_mv = $value, expected 1.0"
set log [run swapped {"2.5u 0.7490" "2.5u 0.7504" "3.5u 0.7504" "3.5u 0.7490"}]
set value [figure $log excursion_mv]
check swapped [expr {$value ne {} && abs($value - 1.0) < 0.02}] "excursion_mv = $value, expected 1.0"

# twice the swing gives twice the figure
set log [run doubled {"2.5u 0.7490" "2.5u 0.7480"}]
set value [figure $log excursion_mv]
check doubled [expr {$value ne {} && abs($value - 2.0) < 0.02}] "excursion_mv = $value, expected 2.0"

# a line that rises by 2 mV at a frame's end and stays there counts in that frame only
set log [run step {"3.7u 0.75 4.0u 0.75" "3.7u 0.75 3.9u 0.75 3.95u 0.752 4.0u 0.752"}]
set value [figure $log excursion_mv]
check step [expr {$value ne {} && abs($value - 2.0) < 0.02}] "excursion_mv = $value, expected 2.0"

# a missing line, or a run that ends inside the last frame, leaves the failing 9999
set log [run missing {"Vt tbias 0" "Vt other 0"}]
set value [figure $log excursion_mv]
check missing [expr {[regexp {Error} $log] && $value == 9999}] "excursion_mv = $value without xdut.tbias"
set log [run short {"tran 1n 4u" "tran 1n 3.5u"}]
set value [figure $log excursion_mv]
check short [expr {$value == 9999}] "excursion_mv = $value from a run that ends inside frame 3"

puts "tbias: $passed passed, $failed failed"
exit [expr {$failed > 0}]
