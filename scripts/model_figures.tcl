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

# Parameters from the raw figures of the parameter deck (times in ns from the clock edge, levels in V,
# current in uA). The ramp starts where the line through the two early fg points, 20 and 100 ns after
# release, meets the release time.
proc derive_parameters {raw} {
    dict with raw {}
    set v_start [expr {$fg_early_v + ($fg_early_v - $fg_late_v) * 20.0 / 80.0}]
    set v_dif [expr {$v_start - $fg_trip_v}]
    set ramp_ns [expr {$cross_ns - $release_ns}]
    if {$v_dif <= 0 || $ramp_ns <= 0 || $current_ua <= 0} {
        error "no ramp: V_dif $v_dif V over $ramp_ns ns at $current_ua uA"
    }
    set t_inh [expr {$decided_ns - $cross_ns}]
    set t_dead [expr {$stop_ns - $cross_ns}]
    if {$t_inh <= 0 || $t_dead <= 0} {
        error "decided or the steering stop comes before the crossing: t_inh $t_inh ns, t_dead $t_dead ns"
    }
    return [dict create \
        c_eff [expr {$current_ua * 1e-6 * $ramp_ns * 1e-9 / $v_dif}] \
        v_dif $v_dif \
        v_trip $fg_trip_v \
        t_rel $release_ns \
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
    foreach {name key} {C_EFF c_eff V_DIF v_dif T_REL t_rel T_INH t_inh T_DEAD t_dead} {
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
