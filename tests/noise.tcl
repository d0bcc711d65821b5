# The noise estimate against spectra of known answer, and inputs that must fail
# The spectra are written here, in ngspice's ASCII raw format, 10 points a decade from 1 kHz to 1 GHz.
set cases tests/cases/noise
set spectra build/noise_tests
file mkdir $spectra
set failures 0

# densities in A/rtHz at each frequency: the thermal part and the flicker part of one device
proc spectrum {name title density {devices 1}} {
    global spectra
    set names [expr {$devices ? {onoise.m.x1.m1.id onoise.m.x1.m1.1overf onoise_spectrum} : {onoise_spectrum}}]
    set text "Title: $title\nDate: -\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: 61\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
    set index 0
    foreach variable $names {
        append text "\t[incr index]\t$variable\tvoltage-density\n"
    }
    append text "Values:\n"
    for {set point 0} {$point <= 60} {incr point} {
        set frequency [expr {1e3 * 10 ** ($point / 10.0)}]
        lassign [apply $density $frequency] thermal flicker
        set total [expr {sqrt($thermal ** 2 + $flicker ** 2)}]
        append text " $point\t[format %.15e $frequency]\n"
        foreach value [expr {$devices ? [list $thermal $flicker $total] : [list $total]}] {
            append text "\t[format %.15e $value]\n"
        }
        append text "\n"
    }
    set handle [open [file join $spectra $name] w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

set flat_text [spectrum flat.raw "flat density of 1 pA/rtHz, no flicker" {{f} {list 1e-12 0}}]
spectrum double.raw "flat density of 2e-24 A^2/Hz, no flicker" {{f} {list [expr {sqrt(2e-24)}] 0}}
spectrum flicker.raw "flicker alone, 1e-21/f A^2/Hz" {{f} {list 0 [expr {sqrt(1e-21 / $f)}]}}
spectrum total.raw "total density without contributions" {{f} {list 1e-12 0}} 0
foreach {name text} [list garbled.raw [string range $flat_text 0 end-60] \
        nan.raw [regsub {\t1.000000000000000e-12\n} $flat_text "\tnan\n"]] {
    set handle [open [file join $spectra $name] w]
    puts -nonewline $handle $text
    close $handle
}

proc estimate {raw log} {
    global cases
    set figures [dict create]
    global spectra
    foreach line [split [exec tclsh scripts/noise_estimate.tcl $spectra/$raw $cases/$log] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "unparsed line: $line" }
        dict set figures $name $value
    }
    return $figures
}

proc check {what got want tolerance} {
    global failures
    if {abs($got - $want) > $tolerance * abs($want) + 1e-12} {
        puts "noise: FAIL $what: got $got, want $want"
        incr failures
    }
}

proc must_fail {what raw log} {
    global cases spectra failures
    if {![catch {exec tclsh scripts/noise_estimate.tcl $spectra/$raw $cases/$log} output]} {
        puts "noise: FAIL $what was accepted:\n$output"
        incr failures
    }
}

# flat 1e-24 A^2/Hz over 245 ns: S T / 2 gives 0.35 fC, 0.143% of 245 fC
set flat [estimate flat.raw known.log]
check "flat white charge" [dict get $flat white_charge_fc] 0.35 0.005
check "flat white share" [dict get $flat white_pct] 0.142857 0.005
check "flat flicker charge" [dict get $flat flicker_charge_fc] 0 0
check "ramp charge" [dict get $flat ramp_charge_fc] 245 1e-6
check "density at 1 MHz" [dict get $flat density_1mhz_pa] 1 1e-6

# kT/C of 1.93 pF at 27 C, against V_dif 0.6 V
check "kT/C" [dict get $flat ktc_uv] 46.3375 0.001
check "kT/C share" [dict get $flat ktc_pct] 0.0077229 0.001

# doubling the density doubles the variance
set double [estimate double.raw known.log]
check "doubled variance" [expr {([dict get $double white_charge_fc] / [dict get $flat white_charge_fc]) ** 2}] 2 0.01

# 1e-21/f alone from 1 kHz: K T^2 times the integral of sin^2(x)/x^3 from pi f T, 7.39916
set flicker [estimate flicker.raw known.log]
check "flicker charge" [dict get $flicker flicker_charge_fc] 0.0210745 0.01
check "flicker white charge" [dict get $flicker white_charge_fc] 0 0
check "density at 1 kHz" [dict get $flicker density_1khz_pa] 1 1e-6

# inputs that must fail
must_fail "a missing noise file" missing.raw known.log
must_fail "a missing log" flat.raw missing.log
must_fail "a truncated noise file" garbled.raw known.log
must_fail "a NaN density" nan.raw known.log
must_fail "a spectrum without contributions" total.raw known.log
must_fail "a log without fg_pf" flat.raw partial.log

if {$failures > 0} { exit 1 }
puts "noise: pass"
