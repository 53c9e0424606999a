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

# via1, a metal2 pad and via2 where each strip of a terminal crosses each strap of that terminal
# A segment between two pickups feeds each from its middle, and a segment at a strip end feeds one.
proc pick_up_strips {strips straps_name currents_name width finger_current via1_count via2_count} {
    upvar 1 $straps_name straps $currents_name strap_current
    set h1 [expr {[area_for via1 $via1_count] / 2.0}]
    set h2 [expr {[area_for via2 $via2_count] / 2.0}]
    foreach net {VIN VOUT} {
        set fed_most 0
        foreach strip $strips {
            if {[lindex $strip 1] eq $net} {set fed_most [expr {max($fed_most, [lindex $strip 2])}]}
        }
        set density [expr {$fed_most * $finger_current / $width}]
        lassign [pickups $straps($net) $width] longest shares
        set strap_current($net) [lrepeat [llength $straps($net)] 0.0]
        carry "metal1 strip segment, $net, longest [format %.2f $longest] um" metal1 0.23 um [expr {$density * $longest}]
        set crossing [expr {$density * [tcl::mathfunc::max {*}$shares]}]
        carry "via1 at a $net strip and strap" via1 $via1_count cuts $crossing
        carry "metal2 pad at a $net strip and strap" metal2 0.46 um $crossing
        carry "via2 at a $net strip and strap" via2 $via2_count cuts $crossing
        foreach strip $strips {
            lassign $strip x strip_net fed
            if {$strip_net ne $net} continue
            set i 0
            foreach y $straps($net) {
                rect metal1 [expr {$x - 0.19}] [expr {$y - $h1}] [expr {$x + 0.19}] [expr {$y + $h1}]
                rect via1 [expr {$x - 0.13}] [expr {$y - $h1}] [expr {$x + 0.13}] [expr {$y + $h1}]
                rect metal2 [expr {$x - 0.23}] [expr {$y - $h1}] [expr {$x + 0.23}] [expr {$y + $h1}]
                rect via2 [expr {$x - 0.14}] [expr {$y - $h2}] [expr {$x + 0.14}] [expr {$y + $h2}]
                set share [expr {$fed * $finger_current / $width * [lindex $shares $i]}]
                lset strap_current($net) $i [expr {[lindex $strap_current($net) $i] + $share}]
                incr i
            }
        }
    }
}

# metal3 straps, VIN running east into a metal3 spine and VOUT rising through via3 along its
# length to a metal4 sheet, both reaching the east edge; returns the edge, the sheet's extent
# and the via3 cuts of each VOUT strap
proc draw_straps {straps_name currents_name height west_in west_out east_out spine_west spine_width top} {
    upvar 1 $straps_name straps $currents_name strap_current
    global limit
    set edge [expr {$spine_west + $spine_width}]
    foreach y $straps(VIN) current $strap_current(VIN) {
        rect metal3 $west_in [expr {$y - $height / 2}] $spine_west [expr {$y + $height / 2}]
        carry "metal3 strap VIN at y $y, at the spine" metal3 $height um $current
    }
    set via3_rows [cuts_along via3 [expr {$height - 0.2}]]
    set via3_columns [cuts_along via3 [expr {$east_out - $west_out - 0.6}]]
    foreach y $straps(VOUT) current $strap_current(VOUT) {
        rect metal3 $west_out [expr {$y - $height / 2}] $east_out [expr {$y + $height / 2}]
        rect via3 [expr {$west_out + 0.3}] [expr {$y - $height / 2 + 0.1}] [expr {$east_out - 0.3}] [expr {$y + $height / 2 - 0.1}]
        carry "metal3 strap VOUT at y $y, whole current" metal3 $height um $current
        carry "via3 along the VOUT strap at y $y" via3 [expr {$via3_rows * $via3_columns}] cuts $current
    }
    set sheet_south [expr {[lindex $straps(VOUT) 0] - $height / 2 - 0.5}]
    set sheet_north [expr {[lindex $straps(VOUT) end] + $height / 2 + 0.5}]
    rect metal3 $spine_west 0.0 $edge $top
    rect metal4 [expr {$west_out - 0.2}] $sheet_south $edge $sheet_north
    carry "metal3 spine VIN, whole current" metal3 $spine_width um $limit
    carry "metal4 sheet VOUT, whole current" metal4 [expr {$sheet_north - $sheet_south}] um $limit
    return [list $edge $sheet_south $sheet_north [expr {$via3_rows * $via3_columns}]]
}
