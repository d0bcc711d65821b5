# Datasheet plots from the figures that the sweeps and the model bench printed (doc/datasheet/*.csv)
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set data [file join $root doc datasheet]
set work [file join $root build datasheet plots]
file mkdir $work

if {[auto_execok gnuplot] eq ""} {
    puts stderr "datasheet: gnuplot is not on the PATH"
    exit 1
}

# Rows of a generated CSV as dicts; the first line is the generator's note, the second the header
proc table {name} {
    global data
    set path [file join $data $name.csv]
    if {![file isfile $path]} {
        error "$path is missing; run make datasheet-sweeps"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![string match -nocase "# generated*" [lindex $lines 0]] || [llength $lines] < 3} {
        error "$path has no generator line or no rows"
    }
    set header [csv::split [lindex $lines 1]]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set values [csv::split $line]
        if {[llength $values] != [llength $header]} {
            error "$path: a row does not match the header: $line"
        }
        set row {}
        foreach key $header value $values {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# two columns of a table as a gnuplot data file
proc series {name x y file} {
    global work
    set points {}
    foreach row [table $name] {
        append points "[dict get $row $x] [dict get $row $y]\n"
    }
    write [file join $work $file] $points
}

proc plot {name script} {
    global work data
    set path [file join $work $name.gp]
    write $path "set terminal pngcairo size 720,460 font 'sans,10'\nset output '[file join $data $name.png]'\nset grid\n$script"
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $name: $output"
    }
}

set corners {tt slow fast hot}
set colours {tt "#1f77b4" slow "#2ca02c" fast "#d62728" hot "#9467bd"}

# Decision time against the top input
# Points are the extracted core; lines are the model's t_rel + C_eff V_dif / I + t_inh at each corner.
set model {}
foreach row [table model] {
    dict set model [dict get $row corner] $row
}
set plots {}
foreach corner $corners {
    set points {}
    foreach row [table decision_time] {
        if {[dict get $row corner] eq $corner} {
            append points "[dict get $row top_ua] [dict get $row time_ns]\n"
        }
    }
    if {$points eq ""} {
        error "no decision-time points at $corner"
    }
    write [file join $work decision_$corner.dat] $points
    if {![dict exists $model $corner]} {
        error "no model parameters at $corner"
    }
    dict with model $corner {
        set curve "$t_rel_ns + $t_inh_ns + $c_eff_ff * $v_dif_v / (x + $trickle_na / 1000.0)"
    }
    set colour [dict get $colours $corner]
    lappend plots "'[file join $work decision_$corner.dat]' with points pt 7 ps 1.2 lc rgb '$colour' title '$corner, extracted'"
    lappend plots "$curve with lines lw 1.5 lc rgb '$colour' title '$corner, model'"
}
plot decision_time "set title 'Decision time, clock edge to valid (extracted core, 2 us clock; lines: model)'
set xlabel 'top input (uA), runner-up at 0.8 of it'
set ylabel 'decision time (ns)'
set xrange \[0.45:2.05\]
set yrange \[0:900\]
set samples 200
set key top right
plot [join $plots {, }], 450 with lines dt 2 lc rgb 'black' title 'limit at 1 uA', 500 with lines dt 3 lc rgb 'gray40' title 'end of a 1 MHz window'
"

# Runner-up margin against separation, tt
series margin_separation separation_pct margin_mv margin.dat
plot margin_separation "set title 'Runner-up margin above V_{trip}, top input 1.00 uA, tt (extracted core)'
set xlabel 'runner-up below the top input (%)'
set ylabel 'runner-up margin (mV)'
set xrange \[1.5:10.5\]
set key top left
plot '[file join $work margin.dat]' with linespoints pt 7 lc rgb '#1f77b4' title 'tt', 0 with lines dt 2 lc rgb 'black' notitle
"

# Power against clock, tt
series power_clock clock_mhz core_uw power.dat
plot power_clock "set title 'Core supply power, eight inputs 0.90 to 1.10 uA, tt, 1.8 V (extracted core)'
set xlabel 'clock (MHz)'
set ylabel 'core power (uW)'
set xrange \[0:2.2\]
set yrange \[0:50\]
set key bottom right
plot '[file join $work power.dat]' with linespoints pt 7 lc rgb '#1f77b4' title 'tt', 40 with lines dt 2 lc rgb 'black' title 'limit at 1 MHz'
"

puts "datasheet: wrote [join [lmap name {decision_time margin_separation power_clock} {file join doc datasheet $name.png}] {, }]"
