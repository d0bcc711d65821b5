# Reading and arithmetic of the model bench

# "name = number" lines of a log; every name asked for must be there, once, as a number
proc read_figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            if {![string is double -strict $value]} {
                error "$name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name not printed"
        }
    }
    return $found
}

# One number of a deck's raw figures, which must be there
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "$name missing"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Start of the ramp, its depth to the trip point and its slope, from one parameter deck's raw figures
# (times in ns from the clock edge, levels in V). The ramp starts where the line through the two early fg
# points, 20 and 100 ns after release, meets the release time. Returns v_dif (V), ramp_ns and slope (V/s).
proc ramp_slope {figures} {
    foreach name {release_ns cross_ns fg_early_v fg_late_v fg_trip_v} {
        set $name [figure $figures $name]
    }
    set v_start [expr {$fg_early_v + ($fg_early_v - $fg_late_v) * 20.0 / 80.0}]
    set v_dif [expr {$v_start - $fg_trip_v}]
    set ramp_ns [expr {$cross_ns - $release_ns}]
    if {$v_dif <= 0 || $ramp_ns <= 0} {
        error "no ramp: V_dif $v_dif V over $ramp_ns ns"
    }
    return [dict create v_dif $v_dif ramp_ns $ramp_ns slope [expr {$v_dif / ($ramp_ns * 1e-9)}]]
}

# C_eff and the trickle I_t from the fg slopes of one channel at two currents (A, V/s), in either order:
# s_i = (I_i + I_t) / C_eff, so C_eff = (I_2 - I_1) / (s_2 - s_1) and I_t = s_1 C_eff - I_1.
proc fit_trickle {current_1 slope_1 current_2 slope_2} {
    foreach value [list $current_1 $slope_1 $current_2 $slope_2] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$current_1 <= 0 || $current_2 <= 0 || $slope_1 <= 0 || $slope_2 <= 0} {
        error "a current or slope is not positive: $current_1 A at $slope_1 V/s, $current_2 A at $slope_2 V/s"
    }
    if {abs($current_2 - $current_1) < 0.1 * max($current_1, $current_2)} {
        error "the two currents, $current_1 A and $current_2 A, are too close for a fit"
    }
    set c_eff [expr {($current_2 - $current_1) / ($slope_2 - $slope_1)}]
    if {$c_eff <= 0} {
        error "the slopes do not rise with the current: $slope_1 V/s at $current_1 A, $slope_2 V/s at $current_2 A"
    }
    return [dict create c_eff $c_eff i_t [expr {$slope_1 * $c_eff - $current_1}]]
}

# Parameters from the raw figures of the two parameter decks. The first (0.5 uA) gives V_dif, V_trip,
# t_rel, t_inh and t_dead; the slopes of the first and the second (0.25 uA) give C_eff and I_t.
proc derive_parameters {raw second} {
    set first_ramp [ramp_slope $raw]
    if {[catch {ramp_slope $second} second_ramp]} {
        error "second deck: $second_ramp"
    }
    if {[catch {figure $second current_ua} second_ua]} {
        error "second deck: $second_ua"
    }
    set fit [fit_trickle [expr {[figure $raw current_ua] * 1e-6}] [dict get $first_ramp slope] \
        [expr {$second_ua * 1e-6}] [dict get $second_ramp slope]]
    set cross_ns [figure $raw cross_ns]
    set t_inh [expr {[figure $raw decided_ns] - $cross_ns}]
    set t_dead [expr {[figure $raw stop_ns] - $cross_ns}]
    if {$t_inh <= 0 || $t_dead <= 0} {
        error "decided or the steering stop comes before the crossing: t_inh $t_inh ns, t_dead $t_dead ns"
    }
    return [dict create \
        c_eff [dict get $fit c_eff] \
        i_t [dict get $fit i_t] \
        v_dif [dict get $first_ramp v_dif] \
        v_dif_second [dict get $second_ramp v_dif] \
        v_trip [dict get $raw fg_trip_v] \
        t_rel [figure $raw release_ns] \
        t_inh $t_inh \
        t_dead $t_dead]
}

proc error_pct {model transistors} {
    if {$transistors <= 0} {
        error "transistor time $transistors ns"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# A project file made ready for this run folder: $ROOT resolved, included files made ready too, and
# probes of the core's inner nets given the flat names of the extracted netlist (xdut.xch0.fg becomes
# xdut.xch0_fg), as signoff does for a plain deck.
proc localise {path root dir} {
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> included] && [string match $root/* $included]} {
            set line ".include [localise $included $root $dir]"
        }
        while {[regexp -indices {v\(xdut\.\w+\.[\w.]+\)} $line span]} {
            set probe [string range $line {*}$span]
            set flat "v(xdut.[string map {. _} [string range $probe 7 end-1]])"
            set line [string replace $line {*}$span $flat]
        }
        lappend lines $line
    }
    set local [file join $dir [file tail $path]]
    set handle [open $local w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $local
}

# The model and the controller in Icarus on the two compared cases; returns what the testbench printed
proc run_model {parameters root dir} {
    set vvp [file join $dir model.vvp]
    set compile [list iverilog -g2012 -s wta8_model_tb -o $vvp]
    foreach {name key} {C_EFF c_eff I_TRICKLE i_t V_DIF v_dif T_REL t_rel T_INH t_inh T_DEAD t_dead} {
        lappend compile -P wta8_model_tb.$name=[format %.6g [dict get $parameters $key]]
    }
    lappend compile [file join $root benches model wta8_model_tb.sv] [file join $root rtl wta8_model.sv] \
        [file join $root rtl wta8_ctrl.sv]
    if {[catch {exec {*}$compile 2>@1} log]} {
        error "iverilog failed: $log"
    }
    if {[catch {exec vvp -n $vvp 2>@1} log]} {
        error "vvp failed: $log"
    }
    return $log
}
