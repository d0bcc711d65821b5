# wta8_core layout, drawn from Magic's sky130 device generators and straight wires

# Sizes are those of the cells under cells/ (the line buffer and bias, mirror, steering, QFG cell, trip
# cell, buffer, NAND and strobe), whose comments give the reasons; LVS holds the drawn cells to them.

# unit counts of the 3 x 3 um MIM unit
set units_c1 74   ;# C1, x to fg: keeps the winner's iout clear of the mirror's compliance at hot
set units_c3 9    ;# C3, fg to vss: sets C_eff, and with it the decision time at hot
set units_c2 4    ;# C2, fb to fg: the latch kick, under 0.45 V at fast
set units_lift 1  ;# C_lift, lift to fg: a lift step of tens of mV

# trip inverter F, its pull-up and the first chain stage
set f_input_w 2       ;# MN: W/L 2 puts the trip point near 0.6 V
set f_input_l 1       ;# MN: short L keeps the Miller load on out near 3 fF
set f_pullup_w 0.42   ;# MP1 and MP2: minimum width, the current is set by L
set f_pullup_l 2.25   ;# MP1 and MP2: about 2.5 uA at tt, which sets most of the dead time
set chain_n_w 0.42    ;# N1: minimum, light load on out
set chain_p_w 0.42    ;# P1: minimum, light load on out
set starve_l 8        ;# PS: starve current about 1.4 uA at tt

# floorplan, in um
# 10 rows per column: C2 takes one column (6 dummies), C3 with C_lift one, C1 eight (6 dummies), so
# every channel has 10 columns of 100 sites, plus a ring row of dummies above and below.
set cap_rows 10
set cap_dx 4.8      ;# column pitch: the 3 um plate, the bottom-plate contact at its right, MIM spacing
set cap_dy 3.9      ;# row pitch: the 3 um plate and the 0.84 um MIM-to-MIM spacing
set ring_dy 4.8     ;# array to ring row: room for the m4-to-m5 vias of the nets that leave across it
# the device rows set the channel width, and the gap between arrays takes up the rest
set channel_gap 14.6
set device_gap 1.4  ;# between guard rings of neighbouring devices, clear of an nfet ring by a pfet well
set track_pitch 0.8 ;# m3 tracks 0.4 wide with their via2 pads, at the m3 spacing
set riser_pitch 0.9 ;# m4 risers with their via3 pads, at the m4 spacing
# F's out and the first stage's out_b take the tracks nearest the trip cluster: the dead time grows
# with their capacitance. One free track keeps them apart from the zone's other tracks.
set close_nets {out out_b}

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.gds]
units internal
snap internal

# drawing primitives, all in um

proc i {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# one cut with its landing pads; vertical lines run on m2 and m4, tracks on m3
proc via {kind x y} {
    switch $kind {
        mcon { pad li $x $y 0.5 0.17; pad m1 $x $y 0.29 0.35; pad mcon $x $y 0.17 0.17 }
        v1 { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
        v2 { pad m2 $x $y 0.28 0.37; pad m3 $x $y 0.4 0.4; pad via2 $x $y 0.28 0.28 }
        v3 { pad m3 $x $y 0.4 0.4; pad m4 $x $y 0.4 0.4; pad via3 $x $y 0.32 0.32 }
        v4 { pad m4 $x $y 1.3 1.3; pad m5 $x $y 1.6 1.6; pad via4 $x $y 1.18 1.18 }
    }
}

proc label_at {text layer x y {w 0.4} {h 0.4}} {
    pad $layer $x $y $w $h
    box values [i $x] [i $y] [i $x] [i $y]
    label $text c $layer
}

# MOS devices
# A device is {name type w l d g s b up}, type n or p, up lists the terminals that leave upward.
# Every device is drawn with its own guard ring, which is its body contact. Each terminal leaves on a
# vertical m2 line: gate left of the drain, body right of the source.

proc mos_half {type w l} {
    if {$type eq "cluster"} { return [list [cluster_half] 2.15 0] }
    set gate_contact [expr {$type eq "p" ? 0.32 : 0.275}]
    list [expr {$l / 2.0 + 0.98}] [expr {$w / 2.0 + $gate_contact + 0.775}] $gate_contact
}

# The offsets follow the generator's rules: the ring's centre line lies 0.715 um beyond the gate in x
# and 0.51 um beyond the poly contact in y, and the wells reach 0.265 um past that line.
proc mos {device xc yc} {
    lassign $device name type w l
    set gate_contact [lindex [mos_half $type $w $l] 2]
    set gen [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set ring_x [expr {$l / 2.0 + 0.715}]
    set ring_y [expr {$w / 2.0 + $gate_contact + 0.51}]
    box values [i [expr {$xc - $ring_x}]] [i [expr {$yc - $ring_y}]] [i [expr {$xc - $ring_x}]] [i [expr {$yc - $ring_y}]]
    magic::gencell sky130::$gen $name w $w l $l nf 1

    set sd [expr {$l / 2.0 + 0.145}]
    set gate_y [expr {$w / 2.0 + $gate_contact}]
    foreach side {1 -1} {
        wire m1 0.23 $xc [expr {$yc + $side * $gate_y}] [expr {$xc - $sd - 0.63}] [expr {$yc + $side * $gate_y}]
    }
    dict create \
        d [list [expr {$xc - $sd}] $yc $yc] \
        s [list [expr {$xc + $sd}] $yc $yc] \
        g [list [expr {$xc - $sd - 0.5}] [expr {$yc - $gate_y}] [expr {$yc + $gate_y}]] \
        b [list [expr {$xc + $sd + 0.5}] [expr {$yc - $ring_y}] [expr {$yc + $ring_y}]]
}

# Trip cluster: F, its pull-up and the starved first stage
# The six devices share one nwell with one n tap and one p tap, without guard rings, so out stays on
# li between the rows and out_b on a short m1 column. The pfet row lies below the nfet row.
#   pfets: vdd | MP2 | pullup | MP1 | out    out_b | P1 | starve    starve | PS | vdd  ntap
#   nfets:                 vss | MN | out    out_b | N1 | vss   ptap
# P1 and N1 share one poly gate, contacted once on P1. MP1 and PS take their gates from the vss bus
# under the pfet row, MP2 from a short segment at its left, on cluster_gate (cut in a channel, rst in
# the trip cell). Xo is the x of out, yp the centre of
# the pfet row.

proc fet {name type w l contact xc yd args} {
    if {$type eq "p"} {
        set gen sky130_fd_pr__pfet_01v8
        set bw [expr {$l + 0.94}]
        set below [dict create top 0.31 bottom 0.5 none 0.25]
    } else {
        set gen sky130_fd_pr__nfet_01v8
        set bw [expr {$l + 0.58}]
        set below [dict create top 0.13 bottom 0.44 none 0.13]
    }
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bottom"}]
    set x0 [expr {$xc - $bw / 2.0}]
    set y0 [expr {$yd - $w / 2.0 - [dict get $below $contact]}]
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    magic::gencell sky130::$gen $name w $w l $l nf 1 guard 0 topc $topc botc $botc {*}$args
}

proc tap {kind x y} {
    pad ${kind}subdiff $x $y 0.41 0.41
    pad ${kind}subdiffcont $x $y 0.17 0.17
    via mcon $x $y
}

# half width; out lies cluster_left right of the left edge
proc cluster_half {} {
    global f_pullup_l starve_l
    expr {(2 * ($f_pullup_l + 0.29) + 1.005 + 1.85 + $starve_l + 1.005) / 2.0}
}
proc cluster_left {} {
    global f_pullup_l
    expr {2 * ($f_pullup_l + 0.29) + 1.005}
}

proc cluster {xc yc} {
    global f_input_w f_input_l f_pullup_w f_pullup_l chain_n_w chain_p_w starve_l cluster_out cluster_gate
    set xo [expr {$xc - [cluster_half] + [cluster_left]}]
    set yp [expr {$yc - 2.15 + 0.71}]
    set xg [expr {$xo + 0.78}]
    set gap_pull [expr {$f_pullup_l + 0.29}]

    # pfet row
    fet MP1 p $f_pullup_w $f_pullup_l bottom [expr {$xo - $f_pullup_l / 2.0 - 0.145}] $yp
    fet MP2 p $f_pullup_w $f_pullup_l bottom [expr {$xo - $f_pullup_l / 2.0 - 0.145 - $gap_pull}] $yp
    fet P1 p $chain_p_w 0.15 top $xg $yp viagate 0
    set starve_x [expr {$xg + 0.78}]
    set ps_x [expr {$starve_x + 0.145 + $starve_l / 2.0}]
    fet PS p 0.42 $starve_l bottom $ps_x $yp
    set vdd_left [expr {$xo - 2 * $gap_pull}]
    set vdd_right [expr {$ps_x + $starve_l / 2.0 + 0.145}]
    set ntap_x [expr {$vdd_right + 0.62}]
    set ntap_left [expr {$vdd_left - 0.62}]
    tap n $ntap_x $yp
    tap n $ntap_left $yp
    rect li $vdd_right [expr {$yp - 0.085}] [expr {$ntap_x + 0.165}] [expr {$yp + 0.085}]
    rect li [expr {$ntap_left - 0.165}] [expr {$yp - 0.085}] $vdd_left [expr {$yp + 0.085}]
    rect nwell [expr {$ntap_left - 0.385}] [expr {$yp - 0.71}] [expr {$ntap_x + 0.385}] [expr {$yp + 0.71}]
    wire m1 0.23 [expr {$xg + 0.22}] $yp $starve_x $yp

    # vss bus under MP1 and PS, rst under MP2
    set bus_y [expr {$yp - 0.53}]
    set mp2_right [expr {$xo - $f_pullup_l - 0.435}]
    wire m1 0.23 [expr {$vdd_left + 0.145}] $bus_y $mp2_right $bus_y
    wire m1 0.23 [expr {$mp2_right + 0.29}] $bus_y [expr {$vdd_right - 0.145}] $bus_y

    # nfet row
    set yn [expr {$yp + 1.06 + $f_input_w / 2.0}]
    set yn1 [expr {$yp + 1.06 + $chain_n_w / 2.0}]
    set mn_x [expr {$xo - $f_input_l / 2.0 - 0.145}]
    fet MN n $f_input_w $f_input_l top $mn_x $yn
    fet N1 n $chain_n_w 0.15 none $xg $yn1
    set mn_vss [expr {$mn_x - $f_input_l / 2.0 - 0.145}]
    wire m1 0.23 $mn_vss $bus_y $mn_vss [expr {$yn - $f_input_w / 2.0 + 0.2}]
    set ptap_x [expr {$xo + 2.4}]
    tap p $ptap_x $yn1
    rect li [expr {$xo + 0.915}] [expr {$yn1 - 0.085}] $ptap_x [expr {$yn1 + 0.085}]
    wire m1 0.23 $ptap_x $bus_y $ptap_x $yn1

    # out on li: drains of MP1 and MN, jog to the shared gate of P1 and N1
    rect li [expr {$xo - 0.085}] [expr {$yp + 0.1}] [expr {$xo + 0.085}] [expr {$yp + 1.2}]
    rect li [expr {$xo - 0.085}] [expr {$yp + 0.445}] [expr {$xg + 0.165}] [expr {$yp + 0.615}]
    rect poly [expr {$xg - 0.075}] [expr {$yp + 0.6}] [expr {$xg + 0.075}] [expr {$yp + 1.0}]
    set cluster_out [list $xo [expr {$yp + 0.85}]]

    # out_b on m1: drains of P1 and N1
    wire m1 0.23 [expr {$xo + 0.56}] [expr {$yp - 0.1}] [expr {$xo + 0.56}] [expr {$yn1 + 0.1}]

    list \
        vss [list [expr {$xo - $f_pullup_l / 2.0 - 0.145}] $bus_y] \
        $cluster_gate [list [expr {$mp2_right - $f_pullup_l / 2.0}] $bus_y] \
        vdd [list $vdd_left $yp] \
        vdd [list $vdd_right $yp] \
        out_b [list [expr {$xo + 0.56}] $yp] \
        fg [list $mn_x [expr {$yn + $f_input_w / 2.0 + 0.275}]]
}

# Rows of devices over zones of m3 tracks. Devices stand on the zone below their row, and the nets in
# close_nets take the tracks nearest to it, beyond a free track. Each row sends its terminals down to
# the zone below it, one track per net; nets used in more than one zone, or outside the cell, get an
# m4 riser.
# Sets tracks(zone,net) = {y x...}, up(net) = {x y...} and returns the top of the last row.

proc build_rows {rows x0 y0} {
    global tracks up device_gap track_pitch rows_right close_nets
    set y $y0
    set zone 0
    foreach row $rows {
        set nets {}
        foreach device $row {
            lassign $device name type w l d g s b exits
            if {$name eq "gap"} continue
            if {$name eq "cluster"} {
                foreach net [list vss $::cluster_gate vdd out_b] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
                continue
            }
            foreach term {d g s b} net [list $d $g $s $b] {
                if {[lsearch $exits $term] < 0 && [lsearch $nets $net] < 0} { lappend nets $net }
            }
        }
        foreach net $close_nets {
            set at [lsearch $nets $net]
            if {$at >= 0} { set nets [linsert [lreplace $nets $at $at] end $net] }
        }
        set spaced 0
        foreach net $nets {
            if {!$spaced && [lsearch $close_nets $net] >= 0} {
                set y [expr {$y + $track_pitch}]
                set spaced 1
            }
            set tracks($zone,$net) [list [expr {$y + 0.5}]]
            set y [expr {$y + $track_pitch}]
        }
        set half 0
        foreach device $row {
            lassign $device name type w l
            if {$name eq "gap"} continue
            set half [expr {max($half, [lindex [mos_half $type $w $l] 1])}]
        }
        set width [expr {-$device_gap}]
        foreach device $row {
            lassign $device name type w l
            if {$name ne "gap"} {
                set width [expr {$width + 2 * [lindex [mos_half $type $w $l] 0] + $device_gap}]
            } elseif {$type ne "fill"} {
                set width [expr {$width + $type}]
            }
        }
        set x $x0
        foreach device $row {
            lassign $device name type w l d g s b exits
            if {$name eq "gap"} {
                set x [expr {$x + ($type eq "fill" ? $rows_right - $x0 - $width : $type)}]
                continue
            }
            set half_x [lindex [mos_half $type $w $l] 0]
            set xc [expr {$x + $half_x}]
            set yc [expr {$y + 0.8 + [lindex [mos_half $type $w $l] 1]}]
            if {$name eq "cluster"} {
                foreach {net pin} [cluster $xc $yc] {
                    lassign $pin px py
                    via v1 $px $py
                    if {$net eq "fg"} {
                        lappend up($net) $px $py
                    } else {
                        set ty [lindex $tracks($zone,$net) 0]
                        wire m2 0.2 $px $ty $px $py
                        via v2 $px $ty
                        lappend tracks($zone,$net) $px
                    }
                }
                set x [expr {$xc + $half_x + $device_gap}]
                continue
            }
            set pins [mos $device $xc $yc]
            foreach term {d g s b} net [list $d $g $s $b] {
                lassign [dict get $pins $term] px py_low py_high
                if {$term in {d s}} {
                    via v1 $px $py_low
                } elseif {$term eq "g"} {
                    set py [expr {[lsearch $exits g] < 0 ? $py_low : $py_high}]
                    via v1 $px $py
                    set py_low $py
                    set py_high $py
                } else {
                    set py [expr {[lsearch $exits b] < 0 ? $py_low : $py_high}]
                    via mcon $px $py
                    via v1 $px $py
                    set py_low $py
                    set py_high $py
                }
                if {[lsearch $exits $term] < 0} {
                    set ty [lindex $tracks($zone,$net) 0]
                    wire m2 0.2 $px $ty $px $py_low
                    via v2 $px $ty
                    lappend tracks($zone,$net) $px
                } else {
                    lappend up($net) $px $py_high
                }
            }
            set x [expr {$xc + $half_x + $device_gap}]
        }
        set y [expr {$y + 0.8 + 2 * $half + 0.8}]
        incr zone
    }
    return $y
}

# m4 risers: riser_x(net) is given or taken from the next free slot, and each riser reaches every
# track of its net, plus the extra heights in reach(net). Free slots keep 2 um from the nets in wide.
proc build_risers {slot_x0 slot_x1 fixed reach {wide {}}} {
    global tracks riser_pitch riser_x
    set ys {}
    foreach key [array names tracks] {
        lassign [split $key ,] zone net
        dict lappend ys $net [lindex $tracks($key) 0]
    }
    dict for {net y} $reach { dict lappend ys $net {*}$y }
    set slot $slot_x0
    foreach net [lsort [dict keys $ys]] {
        set levels [dict get $ys $net]
        if {[llength $levels] < 2 && ![dict exists $reach $net]} continue
        if {[dict exists $fixed $net]} {
            set x [dict get $fixed $net]
        } else {
            while {1} {
                set clear 1
                dict for {other ox} $fixed {
                    set room [expr {$other in $wide ? 2.0 : 0.9}]
                    if {abs($ox - $slot) < $room} { set clear 0 }
                }
                if {$clear} break
                set slot [expr {$slot + $riser_pitch}]
            }
            set x $slot
            set slot [expr {$slot + $riser_pitch}]
            if {$x > $slot_x1} { error "no riser slot left for $net" }
        }
        set riser_x($net) $x
        wire m4 0.4 $x [tcl::mathfunc::min {*}$levels] $x [tcl::mathfunc::max {*}$levels]
        foreach key [array names tracks *,$net] {
            via v3 $x [lindex $tracks($key) 0]
            lappend tracks($key) $x
        }
    }
    foreach key [array names tracks] {
        set xs [lrange $tracks($key) 1 end]
        set y [lindex $tracks($key) 0]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x1 + 0.9)}]
        wire m3 0.4 $x1 $y $x2 $y
    }
}

# MIM unit
# The generator's unit has its bottom plate contact on m4 at its right; the top plate is the m4 square
# left of it. Offsets below are from the unit's origin.
load mim_scratch
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 3 l 3
set mim_cell [instance list celldef unit]
set top_x -0.73

proc unit {x y} {
    global mim_cell
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $mim_cell child 0 0 parent [i $x] [i $y]
}

# dummy: top plate tied to its own bottom plate contact
proc dummy {x y} {
    unit $x $y
    rect m4 [expr {$x + 0.5}] [expr {$y - 0.25}] [expr {$x + 2.0}] [expr {$y + 0.25}]
}

# global lines along the bottom of the row, away from fg, listed upward with the pitch below each
# The NAND stands between channels 3 and 4, so fb k and fb 7-k share one line on either side of it.
# vpre, rst and rst_b lie between the fb lines, which are still during a window: side by side, a
# winner's falling fb pulled its neighbour's fb and, through C2, the runner-up's fg down by 10 mV.
# steer and steer_b lie nearest the channels, well apart, because the dead time is their charging.
# tbias lies between the rails, away from every switching line. lift runs along the top of the arrays
# to C_lift and along the bottom to the pull-up cuts, joined by the NAND's riser.
# The trickle pfets stand in a strip under the global lines, beside the input pins, so each gate meets
# the tbias line from below. Taken up to the channel, tbias crossed every switching line and the steering
# risers, and the window's edges kicked it by 15 mV.
set strip_top 4.6  ;# the trickle pfet with its ring (3.2 um) and 0.8 um up to the vss line
set global_lines {
    vss 0 tbias 1.6 vdd 1.6 decided 1.6 pre 1.6
    win0 1.6 win1 1.6 win2 1.6 win3 1.6 win4 1.6 win5 1.6 win6 1.6 win7 1.6
    fb0 2.4 vpre 2.4 fb1 2.4 rst 2.4 fb2 2.4 rst_b 2.4 fb3 2.4 lift 2.4
    steer_b 4.0 steer 8.0}
set global_nets {}
set gy $strip_top
foreach {net pitch} $global_lines {
    set gy [expr {$gy + $pitch}]
    set global_y($net) $gy
    lappend global_nets $net
}
for {set k 4} {$k < 8} {incr k} {
    set global_y(fb$k) $global_y(fb[expr {7 - $k}])
    lappend global_nets fb$k
}
set global_top [expr {$gy + 2.4}]
set fb_low [tcl::mathfunc::min {*}[lmap k {0 1 2 3} {set global_y(fb$k)}]]
set fb_high [tcl::mathfunc::max {*}[lmap k {0 1 2 3} {set global_y(fb$k)}]]

# channel
# One column per channel: the trickle and the pull-up cut at the input pin, the line buffer beside the
# mirror, steering switches, F and its chain, the buffer, and the MIM array above. fg is the array's
# bottom plate and comes down on m3 only, at the right edge, to the fg devices at the right of the top row.

set channel_rows [list \
    [list \
        {CN1 n 0.42 0.15 cut_b rst vss vss} \
        {CN2 n 0.42 0.15 cut_b lift cut_stack vss} \
        {CN3 n 0.42 0.15 cut_stack fb vss vss} \
        {CN4 n 0.42 0.15 cut cut_b vss vss} \
        {CP1 p 0.42 0.18 cut_b rst cut_mid vdd} \
        {CP2 p 0.42 0.18 cut_mid lift vdd vdd} \
        {CP3 p 0.42 0.18 cut_mid fb vdd vdd} \
        {CP4 p 0.42 0.18 cut cut_b vdd vdd}] \
    [list \
        {B p 8 0.5 g vss iin vdd} \
        {M1 n 2 15 in_mid g vss vss} \
        {M3 n 2 15 out_mid g vss vss} \
        {M2 n 8 1 g g in_mid vss} \
        {M4 n 8 1 iout g out_mid vss}] \
    [list \
        {S1 n 0.42 1 x gate_integrate iout vss} \
        {S2 n 0.42 1 vdd gate_away iout vss} \
        {RX p 1 0.5 x rst_b vdd vdd} \
        {N3 n 2 0.15 fb out_buf vss vss} \
        {P3 p 1 0.15 fb out_buf vdd vdd} \
        {B1 p 0.42 0.18 fb_b fb vdd vdd} \
        {B2 n 0.42 0.15 fb_b fb vss vss} \
        {B3 p 1 0.18 win_b fb_b vdd vdd} \
        {B4 n 0.64 0.15 win_b fb_b vss vss} \
        {B5 p 2 0.18 win win_b vdd vdd} \
        {B6 n 1 0.15 win win_b vss vss}] \
    [list \
        {gap fill} \
        {N2 n 0.42 0.15 out_buf out_b vss vss} \
        {P2 p 1.26 0.15 out_buf out_b vdd vdd} \
        {cluster cluster 0 0} \
        {RN n 1 0.15 fg rst vpre vss d} \
        {RP p 6 0.18 fg rst_b vpre vpre d} \
        {PR p 0.42 1 fg vpre vpre vdd d}]]

# array columns, bottom row first: C2 on fb; C3 on vss with C_lift at the top; C1 on x; fg marks a dummy
proc column_fill {net count {top {}}} {
    global cap_rows
    set fill [expr {$cap_rows - $count - [llength $top]}]
    concat [lrepeat $count $net] [lrepeat $fill fg] $top
}
set columns [list [column_fill fb $units_c2]]
set left $units_c3
set top [lrepeat $units_lift lift]
while {$left > 0 || $top ne {}} {
    set count [expr {min($left, $cap_rows - [llength $top])}]
    lappend columns [column_fill vss $count $top]
    set left [expr {$left - $count}]
    set top {}
}
set left $units_c1
while {$left > 0} {
    set count [expr {min($left, $cap_rows)}]
    lappend columns [column_fill x $count]
    set left [expr {$left - $count}]
}
set ncol [llength $columns]
set array_x0 3.0
set channel_w [expr {($ncol - 1) * $cap_dx + $channel_gap}]
proc column_x {c} { global array_x0 cap_dx; expr {$array_x0 + $c * $cap_dx} }
set first_x [lsearch [lmap column $columns {lindex $column 0}] x]

set rows_right [expr {$channel_w - 0.8}]
load wta8_channel
array unset tracks
array unset up
array unset riser_x
set cluster_gate cut
set rows_top [build_rows $channel_rows 0.8 $global_top]

set fg_y [expr {$rows_top + 0.6}]
set exit_y [expr {$fg_y + 2.4}]
set bottom_y [expr {$exit_y + 3.2}]
set row0_y [expr {$bottom_y + $ring_dy}]
set top_y [expr {$row0_y + ($cap_rows - 1) * $cap_dy + $ring_dy}]
set lift_y [expr {$top_y + 3.0}]
set last_x [column_x [expr {$ncol - 1}]]
set stem_x [expr {$last_x + 3.2}]

# fg: the array's bottom plate, its stem at the right edge and the piece over the fg devices
rect m3 [expr {$array_x0 - 2.43}] [expr {$row0_y - 1.7}] [expr {$last_x + 2.43}] [expr {$row0_y + ($cap_rows - 1) * $cap_dy + 1.7}]
rect m3 $last_x [expr {$row0_y - 1.7}] [expr {$stem_x + 0.3}] [expr {$row0_y - 0.5}]
wire m3 0.6 $stem_x $fg_y $stem_x [expr {$row0_y - 1.6}]
set fg_xs [list $stem_x]
foreach {x y} $up(fg) {
    wire m2 0.2 $x $y $x $fg_y
    via v2 $x $fg_y
    lappend fg_xs $x
}
wire m3 0.6 [expr {[tcl::mathfunc::min {*}$fg_xs] - 0.3}] $fg_y [expr {[tcl::mathfunc::max {*}$fg_xs] + 0.3}] $fg_y

# array: units, dummies and top plate straps
for {set c 0} {$c < $ncol} {incr c} {
    set x [column_x $c]
    set xt [expr {$x + $top_x}]
    set column [lindex $columns $c]
    for {set r 0} {$r < $cap_rows} {incr r} {
        set y [expr {$row0_y + $r * $cap_dy}]
        set net [lindex $column $r]
        if {$net eq "fg"} { dummy $x $y } else { unit $x $y }
        if {$r + 1 < $cap_rows && $net ne "fg" && [lindex $column [expr {$r + 1}]] eq $net} {
            wire m4 0.6 $xt $y $xt [expr {$y + $cap_dy}]
        }
    }
    # ring rows, tied to vss
    dummy $x $bottom_y
    dummy $x $top_y
    if {[lindex $column end] eq "vss"} {
        wire m4 0.6 $xt [expr {$top_y - $ring_dy}] $xt $top_y
    }
    if {[lindex $column 0] eq "vss"} {
        wire m4 0.6 $xt $bottom_y $xt $row0_y
    }

    # C_lift leaves upward on m5 across the ring row to the lift line
    if {[lindex $column end] eq "lift"} {
        set y [expr {$top_y - $ring_dy}]
        wire m4 1.2 $xt [expr {$y + 1.2}] $xt [expr {$y + 2.41}]
        via v4 $xt [expr {$y + 2.41}]
        wire m5 1.6 $xt [expr {$y + 2.41}] $xt $lift_y
        via v4 $xt $lift_y
        set lift_tap $xt
    }

    # a net on the bottom row leaves downward on m5 across the ring row
    if {[lindex $column 0] ne "vss"} {
        wire m4 1.2 $xt [expr {$row0_y - 1.2}] $xt [expr {$row0_y - 2.41}]
        via v4 $xt [expr {$row0_y - 2.41}]
        wire m5 1.6 $xt [expr {$row0_y - 2.41}] $xt $exit_y
        via v4 $xt $exit_y
    }
}
rect m3 0 [expr {$top_y - 1.7}] $channel_w [expr {$top_y + 1.7}]
rect m3 [expr {$array_x0 - 2.43}] [expr {$bottom_y - 1.7}] [expr {$last_x + 2.43}] [expr {$bottom_y + 1.7}]
wire m4 1.3 [expr {[column_x $first_x] + $top_x}] $exit_y [expr {$last_x + $top_x}] $exit_y

# the bottom ring row reaches the vss riser through an m3 stub
set vss_x [expr {[column_x 0] + $top_x + $cap_dx / 2}]
wire m3 0.6 $vss_x $exit_y $vss_x [expr {$bottom_y - 1.6}]

# risers
# Both steering-gate risers cross both steering lines, so the line a gate takes is set by one via.
# x rises one C1 column in, so its riser keeps clear of the steering gate risers.
set fixed [dict create \
    fb [expr {[column_x 0] + $top_x}] \
    x [expr {[column_x [expr {$first_x + 1}]] + $top_x}] \
    vss $vss_x \
    gate_away 10.0 \
    gate_integrate 12.2]
set reach [dict create \
    fb [list $exit_y [expr {$fb_low - 0.3}] [expr {$fb_high + 0.3}]] \
    x [list $exit_y] \
    vss [list $exit_y $global_y(vss)] \
    win [list [expr {$global_y(win0) - 0.3}] [expr {$global_y(win7) + 0.3}]] \
    gate_integrate [list [expr {min($global_y(steer), $global_y(steer_b)) - 0.3}]] \
    gate_away [list [expr {min($global_y(steer), $global_y(steer_b)) - 0.3}]] \
    iin [list 0] \
    vdd [list $global_y(vdd)] \
    vpre [list $global_y(vpre)] \
    rst [list $global_y(rst)] \
    rst_b [list $global_y(rst_b)] \
    lift [list $global_y(lift)]]
build_risers 9.0 [expr {[tcl::mathfunc::min {*}$fg_xs] - 1.5}] $fixed $reach {gate_away gate_integrate}
foreach net {vss vdd vpre rst rst_b lift} {
    via v3 $riser_x($net) $global_y($net)
}
via v3 $vss_x $exit_y

# trickle pfet in the strip, its drain just right of the iin riser
set trickle {T p 1 16 iin tbias vdd vdd}
lassign [mos_half p 1 16] trickle_half_x trickle_half_y
set trickle_yc [expr {$strip_top - 0.8 - $trickle_half_y}]
set trickle_drain [expr {16 / 2.0 + 0.145}] ;# the drain's offset from the gate centre, as mos draws it
set trickle_xc [expr {$riser_x(iin) + 1.0 + $trickle_drain}]
set pins [mos $trickle $trickle_xc $trickle_yc]
lassign [dict get $pins d] drain_x drain_y
set stub_y [expr {$drain_y + 0.6}] ;# via2 clear of the drain's via1 pad
via v1 $drain_x $drain_y
wire m2 0.2 $drain_x $drain_y $drain_x $stub_y
via v2 $drain_x $stub_y
wire m3 0.4 $riser_x(iin) $stub_y $drain_x $stub_y
via v3 $riser_x(iin) $stub_y
# The gate's m2 line runs on under the vdd line, and each channel takes its via to tbias at the core.
foreach term {g s b} {
    lassign [dict get $pins $term] px py_low py_high
    set py [expr {$term eq "s" ? $py_low : $py_high}]
    if {$term eq "b"} { via mcon $px $py }
    via v1 $px $py
    wire m2 0.2 $px $py $px $global_y(vdd)
    if {$term ne "g"} { via v2 $px $global_y(vdd) }
}
# The gate's m2 line stands where a riser would, so the core's loop and the line span find it there.
set riser_x(tbias) [lindex [dict get $pins g] 0]
array set channel_x [array get riser_x]
set tracks_iout $tracks(1,iout)
set tracks_g $tracks(1,g)
set channel_out $cluster_out
set channel_fg_y $fg_y
set channel_top [expr {$top_y + 1.7}]
save wta8_channel

# trip cell
# The cluster alone, as the benches' V_trip probe, so that they simulate it extracted like the core.
load wta8_trip
set cluster_gate rst
set trip_vdd {}
foreach {net pin} [cluster 0 0] {
    lassign $pin px py
    if {$net eq "vdd"} {
        via v1 $px $py
        via v2 $px $py
        lappend trip_vdd $px $py
    } else {
        label_at $net m1 $px $py 0.23 0.3
    }
}
lassign $trip_vdd vdd_x0 vdd_y vdd_x1
wire m3 0.4 $vdd_x0 $vdd_y $vdd_x1 $vdd_y
label_at vdd m1 $vdd_x0 $vdd_y 0.23 0.3
label_at out li {*}$cluster_out 0.17 0.3
save wta8_trip
gds write wta8_trip.gds

# NAND, strobe and bias blocks
# Each block stands over the global lines and reaches them through its own risers.

proc logic_block {cell rows globals {upward {}} {apart {}}} {
    global tracks up riser_x global_top global_y block_riser
    load $cell
    array unset tracks
    array unset up
    array unset riser_x
    build_rows $rows 0.8 $global_top

    # nets in apart get their risers right of the rows, 5 um from each other
    select top cell
    set edge [expr {[lindex [box values] 2] / 200.0}]
    set fixed [dict create]
    foreach net $apart { dict set fixed $net [expr {$edge + 1.2 + 5.0 * [lsearch $apart $net]}] }

    set reach $upward
    foreach net $globals { dict lappend reach $net $global_y($net) }
    build_risers 1.0 100 $fixed $reach $apart
    foreach net $globals {
        via v3 $riser_x($net) $global_y($net)
        set block_riser($cell,$net) $riser_x($net)
    }
    foreach net [dict keys $upward] { set block_riser($cell,$net) $riser_x($net) }
    select top cell
    set width [expr {[lindex [box values] 2] / 200.0}]
    save $cell
    return $width
}

set nand_rows [list \
    [list \
        {M1 p 2 0.18 fired_low fb0 vdd vdd} \
        {M2 p 2 0.18 fired_low fb1 vdd vdd} \
        {M3 p 2 0.18 fired_low fb2 vdd vdd} \
        {M4 p 2 0.18 fired_low fb3 vdd vdd} \
        {M9 p 2 0.18 fired_high fb4 vdd vdd} \
        {M10 p 2 0.18 fired_high fb5 vdd vdd} \
        {M11 p 2 0.18 fired_high fb6 vdd vdd} \
        {M12 p 2 0.18 fired_high fb7 vdd vdd}] \
    [list \
        {M5 n 0.42 0.15 fired_low fb0 stack_low1 vss} \
        {M6 n 0.42 0.15 stack_low1 fb1 stack_low2 vss} \
        {M7 n 0.42 0.15 stack_low2 fb2 stack_low3 vss} \
        {M8 n 0.42 0.15 stack_low3 fb3 vss vss} \
        {M13 n 0.42 0.15 fired_high fb4 stack_high1 vss} \
        {M14 n 0.42 0.15 stack_high1 fb5 stack_high2 vss} \
        {M15 n 0.42 0.15 stack_high2 fb6 stack_high3 vss} \
        {M16 n 0.42 0.15 stack_high3 fb7 vss vss}] \
    [list \
        {M17 n 2 0.15 waiting fired_low vss vss} \
        {M18 n 2 0.15 waiting fired_high vss vss} \
        {M19 p 1 0.18 waiting fired_low nor_mid vdd} \
        {M20 p 1 0.18 nor_mid fired_high vdd vdd} \
        {M21 p 4 0.18 lift waiting vdd vdd} \
        {M22 n 1.5 0.15 lift waiting vss vss} \
        {M23 p 3 0.18 rst_b pre vdd vdd} \
        {M24 n 1.5 0.15 rst_b pre vss vss} \
        {M25 p 1.26 0.18 pre_b pre vdd vdd} \
        {M26 n 0.64 0.15 pre_b pre vss vss} \
        {M27 p 2 0.18 rst pre_b vdd vdd} \
        {M28 n 1.5 0.15 rst pre_b vss vss}] \
    [list \
        {M29 p 0.42 0.5 pre_mid pre_b vdd vdd} \
        {M30 n 0.42 0.5 pre_mid pre_b vss vss} \
        {M31 p 0.42 0.5 pre_late_b pre_mid vdd vdd} \
        {M32 n 0.42 0.5 pre_late_b pre_mid vss vss} \
        {M33 p 2 0.18 steer pre_b vdd vdd} \
        {M34 p 2 0.18 steer pre_late_b vdd vdd} \
        {M35 p 6 0.18 steer waiting vdd vdd} \
        {M36 n 3 0.15 steer pre_b steer_stack1 vss} \
        {M37 n 3 0.15 steer_stack1 pre_late_b steer_stack2 vss} \
        {M38 n 3 0.15 steer_stack2 waiting vss vss} \
        {M39 p 4 0.18 steer_b steer vdd vdd} \
        {M40 n 6 0.15 steer_b steer vss vss}]]

set strobe_rows [list \
    [list \
        {M1 n 0.42 0.15 none_low win0 vss vss} \
        {M2 n 0.42 0.15 none_low win1 vss vss} \
        {M3 n 0.42 0.15 none_low win2 vss vss} \
        {M4 n 0.42 0.15 none_low win3 vss vss} \
        {M9 n 0.42 0.15 none_high win4 vss vss} \
        {M10 n 0.42 0.15 none_high win5 vss vss} \
        {M11 n 0.42 0.15 none_high win6 vss vss} \
        {M12 n 0.42 0.15 none_high win7 vss vss}] \
    [list \
        {M5 p 0.84 0.18 none_low win0 stack_low1 vdd} \
        {M6 p 0.84 0.18 stack_low1 win1 stack_low2 vdd} \
        {M7 p 0.84 0.18 stack_low2 win2 stack_low3 vdd} \
        {M8 p 0.84 0.18 stack_low3 win3 vdd vdd} \
        {M13 p 0.84 0.18 none_high win4 stack_high1 vdd} \
        {M14 p 0.84 0.18 stack_high1 win5 stack_high2 vdd} \
        {M15 p 0.84 0.18 stack_high2 win6 stack_high3 vdd} \
        {M16 p 0.84 0.18 stack_high3 win7 vdd vdd}] \
    [list \
        {M17 p 0.84 0.18 any none_low vdd vdd} \
        {M18 p 0.84 0.18 any none_high vdd vdd} \
        {M19 n 0.84 0.15 any none_low any_stack vss} \
        {M20 n 0.84 0.15 any_stack none_high vss vss} \
        {M25 p 0.42 0.18 decided_b delay2 vdd vdd} \
        {M26 n 0.42 0.15 decided_b delay2 vss vss} \
        {M27 p 1.26 0.18 decided decided_b vdd vdd} \
        {M28 n 0.64 0.15 decided decided_b vss vss}] \
    [list \
        {M21 p 0.42 2 delay1 any vdd vdd} \
        {M22 n 0.42 4 delay1 any vss vss} \
        {M23 p 0.42 2 delay2 delay1 vdd vdd} \
        {M24 n 0.42 4 delay2 delay1 vss vss}]]

# The NAND's tracks and risers are spaced twice as far: at the usual pitch a winner's falling fb
# pulled the fb of its neighbours, and through C2 their fg, down by up to 10 mV.
set track_pitch [expr {2 * $track_pitch}]
set riser_pitch [expr {2 * $riser_pitch}]
set nand_w [logic_block wta8_nand_block $nand_rows {pre fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 rst rst_b steer steer_b lift vdd vss} \
    [dict create lift [list $lift_y]] {steer steer_b}]
set track_pitch [expr {$track_pitch / 2}]
set riser_pitch [expr {$riser_pitch / 2}]
set strobe_w [logic_block wta8_strobe_block $strobe_rows {win0 win1 win2 win3 win4 win5 win6 win7 decided vdd vss}]

# trickle bias, at the right end beyond the strobe, where only the supply lines, pre and decided reach its riser
set bias_rows [list \
    [list \
        {D p 12 4 tbias tbias vdd vdd} \
        {L1 n 0.42 19 tbias vdd stack1 vss} \
        {L2 n 0.42 19 stack1 vdd stack2 vss}] \
    [list \
        {L3 n 0.42 19 stack2 vdd stack3 vss} \
        {L4 n 0.42 19 stack3 vdd stack4 vss}] \
    [list \
        {L5 n 0.42 19 stack4 vdd stack5 vss} \
        {L6 n 0.42 19 stack5 vdd vss vss}] \
    [list \
        {DC p 8 8 vdd tbias vdd vdd}]]
set bias_w [logic_block wta8_bias_block $bias_rows {tbias vdd vss}]

# core
load wta8_core
set row_x0 6.0
proc place {cell name x} {
    box values [i $x] 0 [i $x] 0
    getcell $cell child 0 0 parent [i $x] 0
    identify $name
}

# two groups of four channels, each with its own dummy ring, and the NAND between them
set group_w [expr {4 * $channel_w}]
set nand_x [expr {$row_x0 + $group_w + $array_x0 + 4.5}]
set group_x(0) $row_x0
set group_x(1) [expr {$nand_x + $nand_w + 4.5 - $array_x0 + 6.1}]
proc channel_at {k} {
    global group_x channel_w
    expr {$group_x([expr {$k / 4}]) + ($k % 4) * $channel_w}
}

for {set k 0} {$k < 8} {incr k} {
    set x [channel_at $k]
    place wta8_channel xch$k $x

    # steering gates, trickle gate, feedback and output of channel k
    set steer_line(integrate) steer_b
    set steer_line(away) steer
    via v3 [expr {$x + $channel_x(gate_integrate)}] $global_y($steer_line(integrate))
    via v3 [expr {$x + $channel_x(gate_away)}] $global_y($steer_line(away))
    via v2 [expr {$x + $channel_x(tbias)}] $global_y(tbias)
    via v3 [expr {$x + $channel_x(fb)}] $global_y(fb$k)
    via v3 [expr {$x + $channel_x(win)}] $global_y(win$k)

    label_at iin$k m4 [expr {$x + $channel_x(iin)}] 0.3
    label_at xch${k}_x m4 [expr {$x + $channel_x(x)}] [expr {$exit_y - 1.2}]
    label_at xch${k}_fg m3 [expr {$x + $stem_x}] $channel_fg_y
    label_at xch${k}_iout m4 [expr {$x + $channel_x(iout)}] [lindex $tracks_iout 0]
    label_at xch${k}_g m3 [expr {$x + [lindex $tracks_g 1]}] [lindex $tracks_g 0]
    label_at xch${k}_xqfg_out li [expr {$x + [lindex $channel_out 0]}] [lindex $channel_out 1] 0.17 0.3
}

# dummy column at each end of each group, joined to the ring rows
foreach g {0 1} {
    set end_left [expr {$group_x($g) + $array_x0 - 6.1}]
    set end_right [expr {$group_x($g) + $group_w + $array_x0}]
    foreach x [list $end_left $end_right] {
        dummy $x $bottom_y
        dummy $x $top_y
        for {set r 0} {$r < $cap_rows} {incr r} { dummy $x [expr {$row0_y + $r * $cap_dy}] }
        rect m3 [expr {$x - 2.43}] [expr {$bottom_y - 1.7}] [expr {$x + 2.43}] [expr {$top_y + 1.7}]
    }
    rect m3 [expr {$end_left - 2.43}] [expr {$top_y - 1.7}] [expr {$end_right + 2.43}] [expr {$top_y + 1.7}]
    rect m3 $end_left [expr {$bottom_y - 1.7}] [expr {$group_x($g) + $array_x0}] [expr {$bottom_y + 1.7}]
}
set row_end [expr {$group_x(1) + $group_w + $array_x0}]

# NAND, bias and strobe
set strobe_x [expr {$row_end + 4.5}]
set bias_x [expr {$strobe_x + $strobe_w + 4.5}]
place wta8_nand_block xnand $nand_x
place wta8_bias_block xbias $bias_x
place wta8_strobe_block xstrobe $strobe_x
set core_w [expr {$bias_x + $bias_w + 0.5}]

# global lines and ports
# Each line runs only as far as its last tap. Ports are labelled at the left end of their line.
proc line_span {net} {
    global channel_x nand_x bias_x strobe_x block_riser core_w
    set xs {}
    if {[regexp {^(fb|win)([0-7])$} $net -> kind k]} {
        lappend xs [expr {[channel_at $k] + $channel_x($kind)}]
    } elseif {[info exists channel_x($net)]} {
        lappend xs [expr {[channel_at 0] + $channel_x($net)}] [expr {[channel_at 7] + $channel_x($net)}]
    }
    if {[info exists block_riser(wta8_nand_block,$net)]} {
        lappend xs [expr {$nand_x + $block_riser(wta8_nand_block,$net)}]
    }
    if {[info exists block_riser(wta8_strobe_block,$net)]} {
        lappend xs [expr {$strobe_x + $block_riser(wta8_strobe_block,$net)}]
    }
    if {[info exists block_riser(wta8_bias_block,$net)]} {
        lappend xs [expr {$bias_x + $block_riser(wta8_bias_block,$net)}]
    }
    if {$net in {vdd vss vpre pre decided}} { lappend xs 0.8 [expr {$core_w - 0.8}] }
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}
set channel_x(steer) $channel_x(gate_away)
set channel_x(steer_b) $channel_x(gate_integrate)
foreach net $global_nets {
    lassign [line_span $net] x0 x1
    wire m3 0.4 $x0 $global_y($net) $x1 $global_y($net)
    set line_left($net) $x0
}
foreach net {vdd vss vpre pre decided steer steer_b} {
    label_at $net m3 [expr {$line_left($net) + 0.5}] $global_y($net)
}
for {set k 0} {$k < 8} {incr k} {
    label_at win$k m3 [expr {[channel_at $k] + $channel_x(win)}] $global_y(win$k)
}

# lift along the top, from C_lift of every channel and the NAND's riser
set lift_x0 [expr {[channel_at 0] + $lift_tap - 0.65}]
wire m4 0.4 $lift_x0 $lift_y [expr {[channel_at 7] + $lift_tap + 0.65}] $lift_y
label_at lift m4 [expr {$lift_x0 + 0.3}] $lift_y 0.3 0.4

select top cell
puts "wta8_core [expr {[lindex [box values] 2] / 200.0}] x [expr {[lindex [box values] 3] / 200.0}] um"
writeall force
gds write wta8_core.gds
quit -noprompt
