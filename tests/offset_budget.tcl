# Offset budget tests: the switched netlists, the deck header, the deck times and their spread, and the
# table, against stand-ins of known answer

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts offset_figures.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases offset]
set scratch [file join $root build offset_tests]
file delete -force $scratch
file mkdir $scratch

proc case {name} { file join $::cases $name }

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# text with one string replaced, which must be there
proc replaced {text old new} {
    if {[string first $old $text] < 0} { error "$old is not in the text" }
    string map [list $old $new] $text
}

# error message of a script that must fail, or "no error"
proc message {script} {
    if {[catch {uplevel 1 $script} result]} { return $result }
    return "no error"
}

proc must_fail {name script want} {
    set got [uplevel 1 [list message $script]]
    check $name [expr {[string first $want $got] >= 0}] "(got: $got)"
}

proc near {value want} { expr {abs($value - $want) <= 1e-9 * max(1.0, abs($want))} }

# devices of a switched netlist that carry mult=1e12
proc switched_off {text} {
    set found {}
    foreach statement [netlist_statements $text] {
        lassign $statement cell line
        if {[regexp {\smult=1e12(\s|$)} $line]} { lappend found $cell/[lindex $line 0] }
    }
    return [lsort $found]
}

# switching
set netlist [read_text [case cells.spice]]
set everything [lsort [dict keys [netlist_devices $netlist]]]
set bias [lsearch -all -inline $everything wta8_bias/*]
check "stand-in has 47 devices, 7 of them the bias" [expr {[llength $everything] == 47 && [llength $bias] == 7}] \
    "([llength $everything], [llength $bias])"

set steering [switch_mismatch $netlist {steering}]
set off [switched_off $steering]
check "steering on: every other device off" [expr {$off eq [lsort [lsearch -all -inline -not -regexp $everything \
    {^wta8_steer/XM[12]$}]]}] $off
check "steering on: switches untouched" [expr {[regexp -line \
    {^XM1 x steer_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42$} $steering]}]
check "MIM: m stays, mult replaced" [expr {[regexp -line \
    {^XC1 x fg sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=74 mult=1e12$} $steering]}]
set all [switch_mismatch $netlist [group_keys]]
check "every group on: only the bias off" [expr {[switched_off $all] eq $bias}] [switched_off $all]
check "no group on: everything off" [expr {[switched_off [switch_mismatch $netlist {}]] eq $everything}]
set trip [switch_mismatch $netlist {trip_nfet mim}]
check "two groups on" [expr {[llength [switched_off $trip]] == 47 - 5 &&
    "wta8_qfg/XMN" ni [switched_off $trip] && "wta8_qfg/XCL" ni [switched_off $trip]}]

# a device over two lines is switched as one
set split [replaced $netlist "XMN out fg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1" \
    "XMN out fg vss vss sky130_fd_pr__nfet_01v8\n+ w=2 l=1"]
check "continued line" [expr {[regexp -line {^XMN out fg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 .* mult=1e12$} \
    [switch_mismatch $split {steering}]]}]

must_fail "a device in no group" {switch_mismatch [replaced $netlist ".ends wta8_steer" \
    "XM3 x steer iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3\n.ends wta8_steer"] {}} "wta8_steer/XM3 is in no group"
must_fail "a group device missing" {switch_mismatch [replaced $netlist \
    "XMN out fg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n" ""] {}} \
    "wta8_qfg/XMN of group trip_nfet is not in the netlist"
must_fail "a device that is not the kit's" {switch_mismatch [replaced $netlist "sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad" \
    "wta8_mirror w=0.42 l=0.3 ad"] {}} "not a kit device"
must_fail "mult given twice" {switch_mismatch [replaced $netlist "XT iin tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16" \
    "XT iin tbias vdd vdd sky130_fd_pr__pfet_01v8 mult=2 mult=2 w=1 l=16"] {}} "mult twice"
must_fail "a device twice" {switch_mismatch [replaced $netlist ".ends wta8_mirror" \
    "XM1 in_mid iin vss vss sky130_fd_pr__nfet_01v8 w=2 l=15\n.ends wta8_mirror"] {}} "twice"
must_fail "no bias cell" {switch_mismatch [regsub {\.subckt wta8_bias.*?\.ends wta8_bias} $netlist ""] {}} \
    "cell wta8_bias is not in the netlist"
must_fail "an unknown group" {switch_mismatch $netlist {steering mirror}} "no group mirror"
must_fail "an unclosed subcircuit" {switch_mismatch [replaced $netlist ".ends wta8_buffer" ""] {}} "has no .ends"

# deck header
set header [read_text [case header.spice]]
set own [deck_header $header 7 1]
check "header: seed and switch set" [expr {[regexp -line {^\.option seed=7 method=gear reltol=1e-4$} $own] &&
    [regexp -line {^\.param MC_MM_SWITCH=1$} $own] && ![regexp -line {seed=1 } $own]}] $own
check "header: nothing else changes" [expr {[replaced [replaced $own "seed=7" "seed=1"] "MC_MM_SWITCH=1" \
    "MC_MM_SWITCH=0"] eq $header}]
check "header: nominal" [expr {[regexp -line {^\.param MC_MM_SWITCH=0$} [deck_header $header 3 0]]}]
must_fail "header with two seeds" {deck_header "$header\n.option seed=4\n" 7 1} "sets seed 2 times"
must_fail "header without the switch" {deck_header [replaced $header ".param MC_MM_SWITCH=0\n" ""] 7 1} \
    "sets MC_MM_SWITCH 0 times"

# deck times
# known.log: 200 ns plus -1.5 to 1.5 ns with a sample sigma of exactly 1 ns; known_second.log the same about
# 210 ns. At 2 ns for 1% (200 against 198 ns) that is 0.5%, and the decks' 10 ns apart drop out.
set known [read_text [case known.log]]
set second [read_text [case known_second.log]]
set times [deck_times $known 8]
set want {198.5 201.0 199.5 200.0 201.5 200.5 199.0 200.0}
check "times read" [expr {[llength $times] == 8 && [lsearch -exact [lmap value $times wanted $want {
    expr {$value == $wanted}}] 0] < 0}] $times
lassign [deck_times [read_text [case sensitivity.log]] 2] nominal high
check "sensitivity read" [expr {$nominal == 200.0 && $high == 198.0}]
set sigma [offset_sigma_pct [list $times] $nominal $high]
check "known sigma, one deck" [near $sigma 0.5] $sigma
set sigma [offset_sigma_pct [list $times [deck_times $second 8]] $nominal $high]
check "known sigma, two decks at different means" [near $sigma 0.5] $sigma
set doubled [lmap value $times { expr {200.0 + 2.0 * ($value - 200.0)} }]
set sigma [offset_sigma_pct [list $doubled [deck_times $second 8]] $nominal $high]
check "one deck's spread doubled" [near $sigma [expr {0.5 * sqrt(2.5)}]] $sigma
set sigma [offset_sigma_pct [list $doubled] $nominal $high]
check "spread doubled, twice the figure" [near $sigma 1.0] $sigma
set sigma [offset_sigma_pct [list $times] 200.0 199.0]
check "half the sensitivity, twice the figure" [near $sigma 1.0] $sigma
set shift [offset_shift_pct [list $times] 199.0 197.0]
check "shift from the nominal time" [near $shift 0.5] $shift
set shift [offset_shift_pct [list $times] 201.0 199.0]
check "shift, other sign" [near $shift -0.5] $shift
must_fail "sensitivity of the wrong sign" {offset_sigma_pct [list $times] 198.0 200.0} "not shorter"
must_fail "a deck of one channel" {offset_sigma_pct [list $times {200.0}] 200.0 198.0} "no spread"
must_fail "a channel missing" {deck_times $known 9} "window_ns_8 not printed"
must_fail "more channels than the deck" {deck_times $known 7} "beyond the deck's 7 channels"
must_fail "a garbled time" {deck_times [replaced $known "window_ns_3 = 2.0000000000e+02" "window_ns_3 = 2.0e+02ns"] 8} \
    "window_ns_3 is not a time"
must_fail "a time that is not a number" {deck_times [replaced $known "window_ns_3 = 2.0000000000e+02" \
    "window_ns_3 = nan"] 8} "window_ns_3 is not a time"
must_fail "an infinite time" {deck_times [replaced $known "window_ns_3 = 2.0000000000e+02" "window_ns_3 = inf"] 8} \
    "window_ns_3 is not a time"
must_fail "a spread over a time that is not a number" {offset_sigma_pct [list {200.0 nan}] 200.0 198.0} "not a number"
must_fail "an empty time" {deck_times [replaced $known "window_ns_3 = 2.0000000000e+02" "window_ns_3 ="] 8} \
    "window_ns_3 is not a time"
must_fail "a failed measure" {deck_times [replaced $known "window_ns_5 = 2.0050000000e+02" \
    "window_ns_5 = -1.000000020e+09"] 8} "window_ns_5 is not a time"
must_fail "a time printed twice" {deck_times [replaced $known "window_ns_7 = 2.0000000000e+02" \
    "window_ns_7 = 2.0000000000e+02\nwindow_ns_7 = 2.0000000000e+02"] 8} "printed twice"
must_fail "an ngspice error" {deck_times [replaced $known "No. of Data Rows" \
    "Error: measure  fall_3  when(WHEN) : out of interval\nNo. of Data Rows"] 8} "the run failed"
must_fail "an empty log" {deck_times "" 8} "window_ns_0 not printed"

# table
proc table {tt fast {csv ""}} {
    set arguments [list tt=$tt fast=$fast]
    if {$csv ne ""} { set arguments [list -csv $csv {*}$arguments] }
    set status [catch {exec tclsh [file join $::root scripts offset_table.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc table_fails {name result want} {
    lassign $result status output
    check $name [expr {$status != 0 && [string first $want $output] >= 0}] "(exit status $status, output: $output)"
}

# a copy of a stand-in run folder with one string of its log replaced
proc derived_run {name corner old new} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [case $corner/header.spice] $folder
    write_text [file join $folder command.log] [replaced [read_text [case $corner/command.log]] $old $new]
}

set expected [join {
    "Offset sigma of one channel against 1 uA on the schematic leaf cells, one group's mismatch on at a time, steering switches W 0.42 L 0.3. The bias branch's mismatch is common to a core's channels and stays off."
    "group                                unit          tt      fast  devices"
    "mirror bottom pair                   %          0.600     0.510  wta8_mirror XM1 XM3"
    "trip nfet MN                         %          0.530     0.750  wta8_qfg XMN"
    "steering switches                    %          0.410     0.610  wta8_steer XM1 XM2"
    "mirror top pair                      %          0.210     0.250  wta8_mirror XM2 XM4"
    "chain first stage and cut gate       %          0.200     0.240  wta8_qfg XN1 XP1 XPS XCN1 XCN2 XCN3 XCN4 XCP1 XCP2 XCP3 XCP4"
    "pull-up pfets                        %          0.160     0.180  wta8_qfg XMP1 XMP2"
    "trickle                              %          0.060     0.070  wta8_line XT"
    "MIM capacitors                       %          0.030     0.040  wta8_qfg XC1 XC3 XC2 XCL"
    "resets and pseudo-resistor           %          0.020     0.030  wta8_qfg XRP XRN XRX XPR"
    "line buffer                          %          0.003     0.005  wta8_line XB"
    "later chain stages and win buffer    %          0.004     0.006  wta8_qfg XN2 XP2 XN3 XP3 wta8_buffer XM1 XM2 XM3 XM4 XM5 XM6"
    "one channel, all groups on           %          0.980     1.150"
    "a pair, all on x sqrt 2              %          1.386     1.626"
    "root sum of squares of the groups    %          0.961     1.164"
    "every group off (switching check)    %          0.000     0.000"
    "every group off, shift from nominal  %          0.007    -0.012"
    "channels                             count        128        48"
    "time to fb at 1.00 uA                ns        168.63    110.50"
    "1% more current, time shorter by     ns         1.584     1.100"} \n]
set csv [file join $scratch table.csv]
lassign [table [case tt/command.log] [case fast/command.log] $csv] status output
check "table of known logs" [expr {$status == 0 && $output eq $expected}] "\n--- expected\n$expected\n--- got\n$output"
set lines [split [string trim [read_text $csv]] \n]
check "csv" [expr {[string match "# Generated by tclsh scripts/offset_table.tcl (make offset-budget OFFSET_CSV=$csv).*" \
    [lindex $lines 0]] && [lindex $lines 1] eq "row,unit,tt,fast,devices"
    && [lindex $lines 2] eq "mirror_bottom,%,0.600,0.510,wta8_mirror XM1 XM3"
    && [lindex $lines end] eq "sensitivity,ns,1.584,1.100," && [llength $lines] == 21}] [join $lines \n]

set doubled [derived_run doubled tt "steering_pct = 0.41000" "steering_pct = 0.82000"]
lassign [table $doubled [case fast/command.log]] status output
check "a figure doubled" [expr {$status == 0 && [regexp -line {^steering switches +% +0\.820 +0\.610 } $output]}] $output

table_fails "logs exchanged" [table [case fast/command.log] [case tt/command.log]] "is not a nominal run at tt"
table_fails "a missing figure" [table [derived_run missing tt "mim_pct = 0.03000\n" ""] [case fast/command.log]] \
    "has no mim_pct"
table_fails "a garbled figure" [table [case tt/command.log] [derived_run garbled fast "trickle_pct = 0.07000" \
    "trickle_pct = 0.07%"]] "cannot parse"
table_fails "a failed run" [table [derived_run failed tt "channels = 128" \
    "offset budget: all_seed3.sp: window_ns_4 is not a time: -1.000000020e+09"] [case fast/command.log]] "the run failed"
table_fails "a figure twice" [table [derived_run twice tt "all_pct = 0.98000" "all_pct = 0.98000\nall_pct = 0.98000"] \
    [case fast/command.log]] "twice"
table_fails "a figure the table does not list" [table [derived_run unknown tt "all_pct" "hot_pct = 1.0\nall_pct"] \
    [case fast/command.log]] "does not list"
table_fails "a pair that is not all x sqrt 2" [table [derived_run pair tt "pair_pct = 1.38593" "pair_pct = 1.96000"] \
    [case fast/command.log]] "is not all_pct x sqrt 2"
table_fails "a sensitivity that is not the difference" [table [case tt/command.log] [derived_run sensitivity fast \
    "sensitivity_ns = 1.1000" "sensitivity_ns = 2.2000"]] "is not nominal_ns - high_ns"
table_fails "switch sizes that differ" [table [case tt/command.log] [derived_run size fast "steer_l_um = 0.3" \
    "steer_l_um = 1"]] "differ in steer_l_um"
table_fails "a missing log" [table [file join $scratch none tt command.log] [case fast/command.log]] "no header"
table_fails "one log only" [list [catch {exec tclsh [file join $root scripts offset_table.tcl] \
    tt=[case tt/command.log] 2>@1} output] $output] "usage"

# the bench itself refuses to run outside signoff
set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST tclsh \
    [file join $root scripts offset_budget.tcl] 2>@1} output]
check "bench outside signoff" [expr {$status != 0 && [string first "run this through signoff" $output] >= 0}] $output

puts "offset budget: $passed passed, $failed failed"
if {$failed} { exit 1 }
