set output build/layout/tnr_active_pass.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
# an earlier layout must not survive a stop on the current table
file delete -force $output
source [file join [file dirname [info script]] .. tcl layout.tcl]
source [file join [file dirname [info script]] .. tcl current_table.tcl]

# the current limit bounds a short at 45 mA (architecture, Current limit), the load is 10 mA
set limit 45.0
set design 10.0

# a device cell made once by the kit's generator, then placed by its origin
proc device {name kind args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind} $name {*}$args guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

load tnr_active_pass
snap internal

set fingers 30
set width 50.0
set length 1.0
set pitch [expr {$length + 0.29}]
set half [device unit_half pfet_g5v0d10v5 w $width l $length nf [expr {$fingers / 2}] topc 1 botc 0]
set sense [device unit_sense pfet_g5v0d10v5 w 1.5 l $length nf 1 topc 1 botc 0]
set pullup [device unit_pullup pfet_g5v0d10v5 w 4 l 0.5 nf 1 topc 1 botc 0]

# the generator centres a device with only a top gate contact 0.18 um below its origin
set shift 0.18

# two halves of 15 fingers, mirrored about the sense device, diffusion from y 0 to 50
# strips are numbered from the west, the outer strips are VIN and the two beside the sense device VOUT
set inner 3.0
set centre [expr {$inner + 7.5 * $pitch}]
place $half pass_west 0 [expr {-$centre}] [expr {$width / 2 + $shift}]
place $half pass_east 0 $centre [expr {$width / 2 + $shift}]
set strips {}
for {set k 0} {$k <= 15} {incr k} {
    set x [expr {-$centre + ($k - 7.5) * $pitch}]
    set net [expr {$k % 2 == 0 ? "VIN" : "VOUT"}]
    set fed [expr {$k == 0 || $k == 15 ? 1 : 2}]
    lappend strips [list $x $net $fed]
}
for {set k 0} {$k <= 15} {incr k} {
    set x [expr {$centre + ($k - 7.5) * $pitch}]
    set net [expr {$k % 2 == 1 ? "VIN" : "VOUT"}]
    set fed [expr {$k == 0 || $k == 15 ? 1 : 2}]
    lappend strips [list $x $net $fed]
}

# sense device between the halves, its gate contact on the same row as theirs
set ysense [expr {$width - 1.5}]
place $sense sense 0 0 [expr {$ysense + 0.75 + $shift}]

# straps across the fingers, VIN and VOUT alternating, four each
set straps(VIN) {3.125 15.625 28.125 40.625}
set straps(VOUT) {9.375 21.875 34.375 46.875}
set strap_height 3.0
set via1_count 4
set via2_count 3

# current of a finger at the limit, spread evenly along its width
set finger_current [expr {$limit / $fingers}]

# mcon along each strip, as the generator draws them (0.36 mA a cut)
set mcon_count [cuts_along mcon [expr {$width - 0.12}]]
carry "mcon on a strip fed by two fingers" mcon $mcon_count cuts [expr {2 * $finger_current}]

# metal1 strips of the generator (0.23 um at 2.8 mA/um), each picked up at its straps
pick_up_strips $strips straps strap_current $width $finger_current $via1_count $via2_count

# metal3 straps (6.8 mA/um), VIN running east into its spine, VOUT ending before it
set xs_in {}
set xs_out {}
foreach strip $strips {
    lassign $strip x net
    if {$net eq "VIN"} {lappend xs_in $x} else {lappend xs_out $x}
}
set west_in [expr {[tcl::mathfunc::min {*}$xs_in] - 0.5}]
set west_out [expr {[tcl::mathfunc::min {*}$xs_out] - 0.5}]
set east_out [expr {[tcl::mathfunc::max {*}$xs_out] + 0.5}]
set spine_west [expr {[tcl::mathfunc::max {*}$xs_in] + 1.0}]
set spine_width 7.0
lassign [draw_straps straps strap_current $strap_height $west_in $west_out $east_out $spine_west $spine_width $width] edge sheet_south sheet_north via3_per_strap

# gate line across every finger and the sense device
set gate_line [expr {$width + 0.205}]
set west_gate -27.0
rect metal1 $west_gate $gate_line [expr {$centre + 7.5 * $pitch}] [expr {$gate_line + 0.4}]

# sense source joins the top VIN strap in the gap, sense drain runs west on metal2 as SNS
set ytop_in [lindex $straps(VIN) end]
rect metal1 [expr {-$pitch / 2 - 0.115}] [expr {$ytop_in - 0.2}] [expr {-$pitch / 2 + 0.115}] [expr {$ysense + 0.1}]
via {via1 via2} [expr {-$pitch / 2}] $ytop_in
set ysns [expr {$ysense + 0.75}]
via via1 [expr {$pitch / 2}] $ysns 0.26

# gate pull-up west of the array, source on the outer VIN strip, drain on the gate line
set xpull -25.5
set ypull 23.0
place $pullup pullup 0 $xpull [expr {$ypull + 2.0 + $shift}]
set yjog [expr {$ypull + 0.4}]
rect metal1 [expr {$xpull + 0.28}] [expr {$yjog - 0.2}] [expr {[lindex $xs_in 0] + 0.05}] [expr {$yjog + 0.2}]
rect metal1 [expr {$west_gate}] [expr {$yjog - 0.2}] [expr {$xpull - 0.28}] [expr {$yjog + 0.2}]
rect metal1 $west_gate [expr {$yjog - 0.2}] [expr {$west_gate + 0.4}] [expr {$gate_line + 0.4}]
set yact [expr {$ypull + 4.9}]
rect metal1 [expr {$xpull - 0.13}] [expr {$ypull + 4.2}] [expr {$xpull + 0.13}] [expr {$yact + 0.13}]
via via1 $xpull $yact 0.26
via via1 [expr {$west_gate + 0.2}] $yjog 0.26

# nwell tap ring on VIN, tied to the spine on its east side
set ring_west -28.5
set ring_east [expr {[tcl::mathfunc::max {*}$xs_in] + 1.5}]
set ring_south -1.5
set ring_north [expr {$gate_line + 1.3}]
ring $ring_west $ring_south $ring_east $ring_north mvnsd mvnsc
rect nwell [expr {$ring_west - 0.78}] [expr {$ring_south - 0.78}] [expr {$ring_east + 0.78}] [expr {$ring_north + 0.78}]
foreach y {5.0 12.5 25.0 37.5 45.0} {
    via {via1 via2} [expr {$ring_east + 0.225}] $y
}

# a tap down the gap from the south ring, since the middle fingers lie over 15 um from the ring (LU.3)
set tap_north 38.0
foreach layer {mvnsd locali metal1} {rect $layer -0.225 $ring_south 0.225 $tap_north}
foreach layer {mvnsc viali} {rect $layer -0.085 [expr {$ring_south + 0.2}] 0.085 [expr {$tap_north - 0.14}]}

# west pins on metal2
set west_edge [expr {$ring_west - 0.78}]
rect metal2 $west_edge [expr {$yjog - 0.2}] [expr {$west_gate + 0.39}] [expr {$yjog + 0.2}]
rect metal2 $west_edge [expr {$yact - 0.2}] [expr {$xpull + 0.19}] [expr {$yact + 0.2}]
rect metal2 $west_edge [expr {$ysns - 0.2}] [expr {$pitch / 2 + 0.19}] [expr {$ysns + 0.2}]

pin VIN metal3 [expr {$edge - 0.4}] 0.0 $edge $width 1
pin VOUT metal4 [expr {$edge - 0.4}] $sheet_south $edge $sheet_north 2
pin PGA metal2 $west_edge [expr {$yjog - 0.2}] [expr {$west_edge + 0.4}] [expr {$yjog + 0.2}] 3
pin ACT metal2 $west_edge [expr {$yact - 0.2}] [expr {$west_edge + 0.4}] [expr {$yact + 0.2}] 4
pin SNS metal2 $west_edge [expr {$ysns - 0.2}] [expr {$west_edge + 0.4}] [expr {$ysns + 0.2}] 5

# cut counts of each terminal, against the totals that 45 mA needs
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
