set output build/layout/tnr_standby_pass.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
# an earlier layout must not survive a stop on the current table
file delete -force $output
source [file join [file dirname [info script]] .. tcl layout.tcl]
source [file join [file dirname [info script]] .. tcl current_table.tcl]

# the largest current is the 2.2 mA that charges VOUT at ff_hot before PGOOD rises
# a short of VOUT at ff_hot with PGS at 0 V and VIN at 4.0 V draws less, 2.18 mA on the schematic
# (signoff sim --schematic of a probe deck on tnr_standby_pass), so 2.2 mA sizes the wiring
set limit 2.2
set design 0.05

# a device cell made once by the kit's generator, then placed by its origin
proc device {name kind args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind} $name {*}$args guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

load tnr_standby_pass
snap internal

set fingers 2
set width 10.0
set length 1.0
set pitch [expr {$length + 0.29}]
set pass [device unit_pass pfet_g5v0d10v5 w $width l $length nf $fingers topc 0 botc 1]
set pullup [device unit_pullup pfet_g5v0d10v5 w 1 l 0.5 nf 1 topc 1 botc 0]

# the generator centres a device with one gate contact 0.18 um away from it
set shift 0.18

# two fingers, diffusion from y 0 to 10, the middle strip VOUT and the outer ones VIN
place $pass pass 0 0 [expr {$width / 2 - $shift}]
set strips [list [list [expr {-$pitch}] VIN 1] [list 0.0 VOUT 2] [list $pitch VIN 1]]

# straps across the fingers, VOUT twice around one VIN
set straps(VIN) {5.0}
set straps(VOUT) {2.5 7.5}
set strap_height 1.2
set via1_count 5
set via2_count 3

set finger_current [expr {$limit / $fingers}]

# mcon along each strip, as the generator draws them (0.36 mA a cut)
set mcon_count [cuts_along mcon [expr {$width - 0.12}]]
carry "mcon on the strip fed by two fingers" mcon $mcon_count cuts [expr {2 * $finger_current}]

# metal1 strips of the generator (0.23 um at 2.8 mA/um), each picked up at its straps
pick_up_strips $strips straps strap_current $width $finger_current $via1_count $via2_count

# metal3 straps (6.8 mA/um) over the whole device, VIN running east into its spine, VOUT ending before it
set xs {}
foreach strip $strips {lappend xs [lindex $strip 0]}
set west [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
set east_out [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
set spine_west [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
set spine_width 1.5
lassign [draw_straps straps strap_current $strap_height $west $west $east_out $spine_west $spine_width $width] edge sheet_south sheet_north via3_per_strap

# gate pull-up west of the pass device, source on the ring, drain on the gate line
set xpull -4.0
set ypull 4.5
place $pullup pullup 0 $xpull [expr {$ypull + 0.5 + $shift}]
set ring_west -6.0
set gate_line -0.6
rect metal1 $ring_west [expr {$ypull + 0.3}] [expr {$xpull - 0.28}] [expr {$ypull + 0.7}]
rect metal1 [expr {$xpull + 0.28}] $gate_line [expr {$xpull + 0.51}] [expr {$ypull + 0.1}]
rect metal1 [expr {$xpull + 0.28}] $gate_line [expr {$pitch + 0.48}] -0.205
set yact [expr {$ypull + 2.0}]
rect metal1 [expr {$xpull - 0.13}] [expr {$ypull + 1.2}] [expr {$xpull + 0.13}] [expr {$yact + 0.13}]
via via1 $xpull $yact 0.26

# PGS leaves the gate line downwards on metal3
set ypgs -0.4
via {via1 via2} 0.0 $ypgs

# nwell tap ring on VIN, tied to the spine on its east side
set ring_east [expr {[tcl::mathfunc::max {*}$xs] + 1.35}]
set ring_south -1.5
set ring_north [expr {$width + 1.0}]
ring $ring_west $ring_south $ring_east $ring_north mvnsd mvnsc
rect nwell [expr {$ring_west - 0.78}] [expr {$ring_south - 0.78}] [expr {$ring_east + 0.78}] [expr {$ring_north + 0.78}]
foreach y {0.5 5.0 9.5} {
    via {via1 via2} [expr {$ring_east + 0.225}] $y
}

set west_edge [expr {$ring_west - 0.78}]
set south_edge [expr {$ring_south - 0.78}]
rect metal2 $west_edge [expr {$yact - 0.2}] [expr {$xpull + 0.19}] [expr {$yact + 0.2}]
rect metal3 -0.2 $south_edge 0.2 $ypgs

pin VIN metal3 [expr {$edge - 0.4}] 0.0 $edge $width 1
pin VOUT metal4 [expr {$edge - 0.4}] $sheet_south $edge $sheet_north 2
pin PGS metal3 -0.2 $south_edge 0.2 [expr {$south_edge + 0.4}] 3
pin ACTB metal2 $west_edge [expr {$yact - 0.2}] [expr {$west_edge + 0.4}] [expr {$yact + 0.2}] 4

# cut counts of each terminal, against the totals that its largest current needs
foreach net {VIN VOUT} {
    set strips_on 0
    foreach strip $strips {if {[lindex $strip 1] eq $net} {incr strips_on}}
    set total(mcon) [expr {$strips_on * $mcon_count}]
    set total(via1) [expr {$strips_on * [llength $straps($net)] * $via1_count}]
    set total(via2) [expr {$strips_on * [llength $straps($net)] * $via2_count}]
    foreach type {mcon via1 via2} {
        carry "all $type of $net" $type $total($type) cuts $limit
    }
}
carry "all via3 of VOUT" via3 [expr {[llength $straps(VOUT)] * $via3_per_strap}] cuts $limit

puts [format "%-44s %-7s %13s %11s %11s %11s" item layer size "at $design mA" "at $limit mA" "allowed"]
foreach line $table {puts $line}

select top cell
puts [format "cell size: %.2f um by %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
write_checked $output
