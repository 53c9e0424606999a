# current limits at 90 C, from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef,
# DCCURRENTDENSITY AVERAGE, Iavg_max at Tj = 90 C), in mA per um of width or mA per cut
set allowed(metal1) 2.8
set allowed(metal2) 2.8
set allowed(metal3) 6.8
set allowed(metal4) 6.8
set allowed(mcon) 0.36
set allowed(via1) 0.29
set allowed(via2) 0.48
set allowed(via3) 0.48

# Magic cuts a contact area into squares: border, cut and spacing of each via layer in its cifoutput
set cutrule(mcon) {0.0 0.17 0.19}
set cutrule(via1) {0.055 0.15 0.17}
set cutrule(via2) {0.04 0.2 0.2}
set cutrule(via3) {0.06 0.2 0.2}
proc cuts_along {type length} {
    lassign $::cutrule($type) border cut space
    return [expr {int(floor(($length - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
}
proc area_for {type count} {
    lassign $::cutrule($type) border cut space
    return [expr {$count * $cut + ($count - 1) * $space + 2 * $border}]
}

# the table of what is drawn, and a stop wherever it carries less than the kit allows
set table {}
proc carry {what layer size unit current_limit} {
    global allowed limit design
    set capacity [expr {$size * $allowed($layer)}]
    set current_design [expr {$current_limit * $design / $limit}]
    lappend ::table [format "%-44s %-7s %8.2f %-4s %8.3f mA %8.3f mA %8.3f mA" \
        $what $layer $size $unit $current_design $current_limit $capacity]
    if {$current_limit > $capacity} {
        error "$what carries [format %.3f $current_limit] mA at $limit mA, more than the [format %.3f $capacity] mA that $layer allows at 90 C"
    }
}

# the longest metal1 segment of a strip picked up at ys, and the length that each pickup gathers
proc pickups {ys top} {
    set ys [lsort -real $ys]
    set bounds [list 0.0]
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        lappend bounds [expr {([lindex $ys $i] + [lindex $ys [expr {$i + 1}]]) / 2.0}]
    }
    lappend bounds $top
    set longest [expr {max([lindex $ys 0], $top - [lindex $ys end])}]
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set longest [expr {max($longest, ([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / 2.0)}]
    }
    set shares {}
    for {set i 0} {$i < [llength $ys]} {incr i} {
        lappend shares [expr {[lindex $bounds [expr {$i + 1}]] - [lindex $bounds $i]}]
    }
    return [list $longest $shares]
}
