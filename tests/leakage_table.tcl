# The leakage table against stand-in run logs of known answer, and inputs that must fail

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set script [file join $root scripts leakage_table.tcl]
set cases [file join $root tests cases leakage]
set scratch [file join $root build leakage_tests]
file mkdir $scratch

# exit status and output of the table script on two logs
proc table {fast hot {config ""}} {
    if {$config eq ""} { set config [file join $::cases config.toml] }
    set status [catch {exec tclsh $::script -config $config $fast $hot 2>@1} output]
    return [list $status $output]
}

proc case {name} { file join $::cases $name }

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a stand-in derived from another by one string replacement, in the scratch folder
proc derived {name from old new} {
    set text [read_text $from]
    if {[string first $old $text] < 0} { error "$old is not in $from" }
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

proc must_fail {name result message} {
    lassign $result status output
    check $name [expr {$status != 0 && [string first $message $output] >= 0}] \
        "(exit status $status, output: $output)"
}

# known answer
set expected [join {
    "Off-state leakage into x, fg and iout against 1 uA, limit 0.5%"
    "fast: run at ff, 1.98 v, 125 c, res low, cap low; vdd 1.98 V, vpre 1.00 V"
    "hot:  run at ff, 1.62 v, 125 c, res high, cap high; vdd 1.62 V, vpre 1.40 V"
    "V is the node's level where its leakage peaks."
    "device  cell         node  state             other terminals             V fast     V hot    nA fast     nA hot  % of 1 uA  under 0.5%"
    "XRX     wta8_qfg     x     ramp, latched     g s b vdd                    0.250     0.250     0.0200     0.0100     0.0020  yes"
    "XRP     wta8_qfg     fg    ramp, latched     g vdd, s b vpre              1.100     0.100     0.3000     6.0000     0.6000  no"
    "XRN     wta8_qfg     fg    ramp, latched     g b vss, s vpre              0.100     1.500     4.0000     0.5000     0.4000  yes"
    "XPR     wta8_qfg     fg    ramp, latched     g s vpre, b vdd              0.100     0.100     0.0050     0.0080     0.0008  yes"
    "XM1     wta8_steer   x     latched           g b vss, s iout at vdd       1.980     1.620     0.0100     0.0090     0.0010  yes"
    "XM2     wta8_steer   iout  ramp              d vdd, g b vss               0.250     0.250     0.0020     0.0030     0.0003  yes"
    "XM4     wta8_mirror  iout  ramp, zero input  g b vss, s out_mid           1.980     1.620     0.1500     0.1400     0.0150  yes"
    "others  wta8_qfg     x     ramp, latched     port less XRX                    -         -     0.0000     0.0000     0.0000  yes"
    "others  wta8_qfg     fg    ramp, latched     port less XRP, XRN, XPR          -         -     0.0000     0.0000     0.0000  yes"
    "others  wta8_steer   x     latched           port less XM1                    -         -     0.0000     0.0000     0.0000  yes"
    "others  wta8_steer   iout  ramp              port less XM2, XM1 on            -         -     0.0180     0.0170     0.0018  yes"
    "others  wta8_mirror  iout  ramp, zero input  port less XM4                    -         -     0.0000     0.0000     0.0000  yes"
    "worst: XRP of wta8_qfg on fg at hot, 6.0000 nA, 0.6000% of 1 uA"} \n]
lassign [table [case complete_fast.log] [case complete_hot.log]] status output
check "complete logs" [expr {$status == 0 && $output eq $expected}] "\n--- expected\n$expected\n--- got\n$output"

# worst in the other order: the logs exchanged put XRP's peak at fast
lassign [table [case complete_hot.log] [case complete_fast.log]] status output
check "exchanged logs, worst" [expr {$status == 0 &&
    [string first "worst: XRP of wta8_qfg on fg at fast, 6.0000 nA, 0.6000% of 1 uA" $output] >= 0}] $output
check "exchanged logs, XRN row" [expr {[regexp -line {^XRN .* 1\.500 +0\.100 +0\.5000 +4\.0000 +0\.4000  yes$} $output]}] $output

# XRP twice as large at hot
set doubled [derived doubled_hot.log [case complete_hot.log] "= 6.0000000000e+00" "= 1.2000000000e+01"]
lassign [table [case complete_fast.log] $doubled] status output
check "doubled XRP" [expr {$status == 0 &&
    [string first "worst: XRP of wta8_qfg on fg at hot, 12.0000 nA, 1.2000% of 1 uA" $output] >= 0}] $output

# the limit comes from the configuration: XRN's 0.4% fails a 0.3% row
set tight [derived tight.toml [case config.toml] "max = 0.5" "max = 0.3"]
lassign [table [case complete_fast.log] [case complete_hot.log] $tight] status output
check "limit from the configuration" [expr {$status == 0 &&
    [regexp -line {^XRN .* 0\.4000  no$} $output] && [regexp -line {^XM4 .* 0\.0150  yes$} $output]}] $output

# inputs that must fail
must_fail "a device missing" [table [case complete_fast.log] [case missing_hot.log]] "has no leak_xrn_na"
must_fail "a garbled figure" [table [case garbled_fast.log] [case complete_hot.log]] "cannot parse"
must_fail "a failed run" [table [case complete_fast.log] [case failed_hot.log]] "the run failed"
must_fail "a missing log" [table [case complete_fast.log] [case no_such.log]] "no run log"
must_fail "a NaN figure" [table [derived nan_fast.log [case complete_fast.log] \
    "leak_xrx_na = 2.0000000000e-02" "leak_xrx_na = nan"] [case complete_hot.log]] "cannot parse"
must_fail "an empty figure" [table [derived empty_fast.log [case complete_fast.log] \
    "leak_xrx_na = 2.0000000000e-02" "leak_xrx_na ="] [case complete_hot.log]] "cannot parse"
must_fail "a figure printed twice" [table [case complete_fast.log] [derived twice_hot.log [case complete_hot.log] \
    "worst_na =" "leak_xpr_na = 8.0000000000e-03\nworst_na ="]] "twice"
must_fail "a figure the table does not list" [table [derived unknown_fast.log [case complete_fast.log] \
    "worst_na =" "leak_xm9_na = 1.0000000000e-03\nworst_na ="] [case complete_hot.log]] "does not list"
must_fail "a worst that no row gives" [table [derived worst_fast.log [case complete_fast.log] \
    "worst_na = 4.0000000000e+00" "worst_na = 9.0000000000e+00"] [case complete_hot.log]] "worst of the rows"
must_fail "a configuration without the row" [table [case complete_fast.log] [case complete_hot.log] \
    [derived norow.toml [case config.toml] "off_leakage" "leakage"]] "no off_leakage row"
must_fail "a garbled limit" [table [case complete_fast.log] [case complete_hot.log] \
    [derived badmax.toml [case config.toml] "max = 0.5" "max = half"]] "no readable max"
must_fail "one log only" [list [catch {exec tclsh $script [case complete_fast.log] 2>@1} output] $output] "usage"

puts "leakage table: $passed passed, $failed failed"
if {$failed} { exit 1 }
