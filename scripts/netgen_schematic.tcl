# netgen setup for a drawn schematic against its SPICE: no merging, every device one to one
permute default
property default
property parallel none

foreach circuit {-circuit1 -circuit2} {
    set present [cells list -all $circuit]

    # transistors
    foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        if {[lsearch $present $device] < 0} {
            continue
        }
        permute "$circuit $device" 1 3
        property "$circuit $device" tolerance {w 0.001} {l 0.001} {ad 0.001} {as 0.001} {pd 0.001} {ps 0.001}
        # The SPICE leaves nf at its default and netgen takes a missing property for a mismatch,
        # so nf is checked by scripts/xschem_check.tcl instead. mult, nrd, nrs, sa, sb and sd
        # come from the kit symbol's template alone.
        property "$circuit $device" delete nf mult nrd nrs sa sb sd
    }

    # Only m multiplies a MIM. xschem also writes MF and our SPICE also writes mult, which the
    # models use for the mismatch spread alone, so both are dropped.
    if {[lsearch $present sky130_fd_pr__cap_mim_m3_1] >= 0} {
        property "$circuit sky130_fd_pr__cap_mim_m3_1" tolerance {w 0.001} {l 0.001}
        property "$circuit sky130_fd_pr__cap_mim_m3_1" delete mult mf perim
    }
}
