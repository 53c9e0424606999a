set out build/layout/tnr_divider.gds
set columns 101
set rows 5
set pitch 0.83
set pad 10.99
set track 0.8
set spine 1.0

proc units {x} { return [expr {round($x * 200)}] }

proc paint_rect {layer x0 y0 x1 y1} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc port_label {name layer x y} {
    box values [units [expr {$x - 0.05}]] [units [expr {$y - 0.05}]] \
        [units [expr {$x + 0.05}]] [units [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

proc place {instance device x y args} {
    box values [units $x] [units $y] [units $x] [units $y]
    magic::gencell sky130::$device $instance {*}$args
}

# horizontal metal2 run on a track, with a via down to metal1 stubs at each x
proc run {y xa xb {vias {}}} {
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    paint_rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    foreach x $vias { via via1 $x $y 0.26 }
}

# metal1 from a unit end into its band, past the track far enough to hold a via
proc stub {x end t} {
    if {$t > $end} {
        paint_rect metal1 [expr {$x - 0.16}] [expr {$end - 0.3}] [expr {$x + 0.16}] [expr {$t + 0.2}]
    } else {
        paint_rect metal1 [expr {$x - 0.16}] [expr {$t - 0.2}] [expr {$x + 0.16}] [expr {$end + 0.3}]
    }
}

# vertical metal3 spine joining metal2 runs at the given heights
proc spine {x ys} {
    set ys [lsort -real $ys]
    paint_rect metal3 [expr {$x - 0.22}] [expr {[lindex $ys 0] - 0.22}] \
        [expr {$x + 0.22}] [expr {[lindex $ys end] + 0.22}]
    foreach y $ys {
        paint_rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        via via2 $x $y 0.32
    }
}

cellname create tnr_divider
load tnr_divider
snap internal
tech unlock *

# interdigitated assignment, trim units in the middle of the centre row
set middle [expr {$rows / 2}]
set trim_first [expr {($columns - 31) / 2}]
set index 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 1} {$c < $columns - 1} {incr c} {
        if {$r == $middle && $c >= $trim_first && $c < $trim_first + 31} {
            set kind($r,$c) trim
            continue
        }
        set rf [expr {($index + 1) * 9 / 29 > $index * 9 / 29}]
        set kind($r,$c) [expr {$rf ? "top" : "bottom"}]
        incr index
    }
}

# tracks in each band: bottom and top chains, and the trim nodes in the centre row
for {set r 0} {$r < $rows} {incr r} {
    set above($r) {bottom top}
    set below($r) {bottom top}
}
lappend above($middle) S0
lappend below($middle) S1 S2 S3 S4 VOUT

# rows from the top down
set y 0.0
set left 0.0
for {set r 0} {$r < $rows} {incr r} {
    if {$r > 0} {
        set y [expr {$y - $pad - 0.7 - ([llength $below([expr {$r - 1}])] - 1) * $track - 1.0 \
            - ([llength $above($r)] - 1) * $track - 0.7 - $pad}]
    }
    set centre($r) $y
    place row$r sky130_fd_pr__res_high_po_0p35 $left [expr {$y - 11.02}] \
        w 0.35 l 17.88 nx $columns guard 0
}
proc column_x {c} { return [expr {0.175 + $c * $::pitch}] }
proc band_y {r side name} {
    if {$side eq "above"} {
        set k [lsearch $::above($r) $name]
        return [expr {$::centre($r) + $::pad + 0.7 + $k * $::track}]
    }
    set k [lsearch $::below($r) $name]
    return [expr {$::centre($r) - $::pad - 0.7 - $k * $::track}]
}
proc end_y {r side} {
    return [expr {$side eq "above" ? $::centre($r) + $::pad : $::centre($r) - $::pad}]
}

# substrate ring on VSS around the resistors
set x_low [expr {[column_x 0] - 0.175 - 1.5}]
set x_high [expr {[column_x [expr {$columns - 1}]] + 0.175 + 1.5}]
set y_high [expr {[band_y 0 above top] + 1.5}]
set y_low [expr {[band_y [expr {$rows - 1}] below top] - 1.5}]
proc ring {x0 y0 x1 y1 width diffusion contact} {
    set w $width
    foreach {a b c d} [list $x0 [expr {$y0 - $w}] $x1 $y0  $x0 $y1 $x1 [expr {$y1 + $w}] \
            [expr {$x0 - $w}] [expr {$y0 - $w}] $x0 [expr {$y1 + $w}] \
            $x1 [expr {$y0 - $w}] [expr {$x1 + $w}] [expr {$y1 + $w}]] {
        paint_rect $diffusion $a $b $c $d
        paint_rect locali $a $b $c $d
        paint_rect metal1 $a $b $c $d
    }
    set i 0.2
    set o [expr {$w - 0.37}]
    foreach {layer offset} [list $contact $i viali $o] {
        set e [expr {$offset + 0.17}]
        paint_rect $layer [expr {$x0 - $w + $offset}] [expr {$y0 - $w + $offset}] \
            [expr {$x1 + $w - $offset}] [expr {$y0 - $w + $e}]
        paint_rect $layer [expr {$x0 - $w + $offset}] [expr {$y1 + $w - $e}] \
            [expr {$x1 + $w - $offset}] [expr {$y1 + $w - $offset}]
        paint_rect $layer [expr {$x0 - $w + $offset}] [expr {$y0 - $w + $e + 0.3}] \
            [expr {$x0 - $w + $e}] [expr {$y1 + $w - $e - 0.3}]
        paint_rect $layer [expr {$x1 + $w - $e}] [expr {$y0 - $w + $e + 0.3}] \
            [expr {$x1 + $w - $offset}] [expr {$y1 + $w - $e - 0.3}]
    }
}
ring $x_low $y_low $x_high $y_high 0.9 psubdiff psc
set ring_left [expr {$x_low - 0.45}]
set ring_right [expr {$x_high + 0.45}]

# dummies at both row ends tie to the ring
for {set r 0} {$r < $rows} {incr r} {
    foreach side {above below} {
        set e [end_y $r $side]
        set y0 [expr {$side eq "above" ? $e - 1.4 : $e + 0.6}]
        paint_rect metal1 $x_low $y0 [expr {[column_x 0] + 0.125}] [expr {$y0 + 0.8}]
        paint_rect metal1 [expr {[column_x [expr {$columns - 1}]] - 0.125}] $y0 $x_high [expr {$y0 + 0.8}]
    }
}

# spines outside the ring, hops nearest to it
set left_spine(hop0) [expr {$x_low - 0.9 - $spine - 0.5}]
set right_spine(hop0) [expr {$x_high + 0.9 + $spine + 0.5}]
set k 0
foreach name {bottom1 top1 bottom3 top3} {
    set left_spine($name) [expr {$left_spine(hop0) - $k * $spine}]
    incr k
}
foreach name {S0 S1 S2 S3 S4 VOUT} {
    set left_spine($name) [expr {$left_spine(hop0) - $k * $spine}]
    incr k
}
set k 0
foreach name {bottom2 top2 bottom4 top4 FB} {
    set right_spine($name) [expr {$right_spine(hop0) + $k * $spine}]
    incr k
}

# bottom and top chains, serpentine over the rows, alternating unit ends within a row
set edge(left) [expr {[column_x 0] - 0.5}]
set edge(right) [expr {[column_x [expr {$columns - 1}]] + 0.5}]
foreach chain {bottom top} {
    for {set r 0} {$r < $rows} {incr r} {
        set order {}
        for {set c 1} {$c < $columns - 1} {incr c} {
            if {$kind($r,$c) eq $chain} { lappend order $c }
        }
        if {$r % 2 == 0} {
            set order [lreverse $order]
            lassign {right left} entry exit
        } else {
            lassign {left right} entry exit
        }
        # every unit end drops a stub to its chain's track
        foreach c $order {
            foreach side {above below} {
                set t [band_y $r $side $chain]
                stub [column_x $c] [end_y $r $side] $t
            }
        }
        set first [lindex $order 0]
        set t [band_y $r above $chain]
        run $t [column_x $first] $edge($entry) [list [column_x $first]]
        set side above
        for {set i 0} {$i < [llength $order] - 1} {incr i} {
            set side [expr {$side eq "above" ? "below" : "above"}]
            set a [column_x [lindex $order $i]]
            set b [column_x [lindex $order [expr {$i + 1}]]]
            run [band_y $r $side $chain] $a $b [list $a $b]
            if {$chain eq "top" && $r == 0 && $i == 18} {
                set tap_joint [list [expr {($a + $b) / 2.0}] [band_y $r $side $chain]]
            }
        }
        set side [expr {$side eq "above" ? "below" : "above"}]
        set last [column_x [lindex $order end]]
        set ends($chain,$r,entry) [list $entry [band_y $r above $chain]]
        set ends($chain,$r,exit) [list $exit [band_y $r $side $chain] $last]
        run [band_y $r $side $chain] $last $edge($exit) [list $last]
    }
    # hops between rows
    for {set r 0} {$r < $rows - 1} {incr r} {
        lassign $ends($chain,$r,exit) x_side y0
        set y1 [lindex $ends($chain,[expr {$r + 1}],entry) 1]
        set name $chain[expr {$r + 1}]
        if {$x_side eq "left"} {
            set x $left_spine($name)
        } else {
            set x $right_spine($name)
        }
        run $y0 $edge($x_side) $x
        run $y1 $edge($x_side) $x
        spine $x [list $y0 $y1]
    }
}

# trim string: adjacent units joined by metal1 bars at alternate ends
set nodes {0 S0 1 S1 3 S2 7 S3 15 S4 31 VOUT}
for {set n 0} {$n <= 31} {incr n} {
    set side [expr {$n % 2 == 0 ? "above" : "below"}]
    set e [end_y $middle $side]
    set y0 [expr {$side eq "above" ? $e - 1.4 : $e + 0.6}]
    set a [column_x [expr {$trim_first + max($n - 1, 0)}]]
    set b [column_x [expr {$trim_first + min($n, 30)}]]
    paint_rect metal1 [expr {$a - 0.125}] $y0 [expr {$b + 0.125}] [expr {$y0 + 0.8}]
    if {[dict exists $nodes $n]} {
        set name [dict get $nodes $n]
        set t [band_y $middle $side $name]
        stub $b $e $t
        set trim_node($name) $t
        run $t $b $left_spine($name) [list $b]
    }
}
# the feed-forward capacitor's bottom plate takes VOUT on the right
run $trim_node(VOUT) [column_x [expr {$trim_first + 30}]] [expr {$right_spine(FB) + 3.0}]

# chain ends: FB on the right, VSS to the ring, S0 down the left
lassign $ends(bottom,[expr {$rows - 1}],exit) x_side y_vss
run $y_vss $edge(left) $ring_left
via via1 $ring_left $y_vss 0.26
lassign $ends(top,[expr {$rows - 1}],exit) x_side y_s0
run $y_s0 $edge(left) $left_spine(S0)
set fb_bottom [lindex $ends(bottom,0,entry) 1]
set fb_top [lindex $ends(top,0,entry) 1]
run $fb_bottom $edge(right) $right_spine(FB)
run $fb_top $edge(right) $right_spine(FB)

# feed-forward capacitor, top plate on FB
set cap_x [expr {$right_spine(FB) + 3.0}]
set cap_y [expr {$trim_node(VOUT) - 12.2}]
place capacitor sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 24 l 24
select cell capacitor
lassign [box values] cx0 cy0 cx1 cy1
set cap_centre [expr {($cy0 + $cy1) / 400.0}]
paint_rect metal3 [expr {$right_spine(FB) + 1.2}] [expr {$trim_node(VOUT) - 0.22}] \
    [expr {$cap_x + 0.5}] [expr {$trim_node(VOUT) + 0.22}]
via via2 [expr {$right_spine(FB) + 1.6}] $trim_node(VOUT) 0.32
paint_rect metal2 [expr {$right_spine(FB) + 1.3}] [expr {$trim_node(VOUT) - 0.22}] \
    [expr {$right_spine(FB) + 1.9}] [expr {$trim_node(VOUT) + 0.22}]
set fb_strap [expr {$cap_centre + 6.0}]
spine $right_spine(FB) [list $fb_bottom $fb_top $fb_strap]
via via3 $right_spine(FB) $fb_strap 0.32
paint_rect metal4 [expr {$right_spine(FB) - 0.3}] [expr {$fb_strap - 0.3}] \
    [expr {$cap_x + 4.0}] [expr {$fb_strap + 0.3}]

# trim switches, one multi-finger device per bit in one well, drain towards FB
set fingers {16 8 4 2 1}
set switch_right [expr {$left_spine(VOUT) - 4.0}]
set y [expr {$centre(0) + 8.0}]
set sources {S1 S2 S3 S4 VOUT}
set drains {S0 S1 S2 S3 S4}
set spine_points [dict create]
set well_left $switch_right
for {set bit 0} {$bit < 5} {incr bit} {
    set nf [lindex $fingers $bit]
    set width [expr {$nf * 0.79 + 0.66}]
    set x0 [expr {$switch_right - 16.0}]
    place switch$bit sky130_fd_pr__pfet_g5v0d10v5 $x0 [expr {$y - 2.5}] \
        w 4 l 0.5 nf $nf guard 0
    set xc [expr {$x0 + $width / 2.0}]
    # gates joined over their top contacts
    paint_rect metal1 [expr {$xc - $nf * 0.395 + 0.12}] [expr {$y + 2.205}] \
        [expr {$xc + $nf * 0.395 - 0.12}] [expr {$y + 2.435}]
    port_label TRIM$bit metal1 $xc [expr {$y + 2.32}]
    foreach {parity net dy} [list 0 [lindex $sources $bit] 1.0 1 [lindex $drains $bit] -1.0] {
        set xs {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [expr {$xc + ($i - $nf / 2.0) * 0.79}]
            paint_rect metal1 [expr {$x - 0.16}] [expr {$y + $dy - 0.23}] \
                [expr {$x + 0.16}] [expr {$y + $dy + 0.23}]
            lappend xs $x
        }
        run [expr {$y + $dy}] [lindex $xs 0] $left_spine($net) $xs
        dict lappend spine_points $net [expr {$y + $dy}]
    }
    set y [expr {$y - 7.5}]
}
set well_bottom [expr {$y + 7.5 - 2.5 - 2.0}]
set well_top [expr {$centre(0) + 8.0 + 2.5 + 2.0}]
set well_left [expr {$switch_right - 16.0 - 2.0}]
set well_right [expr {$switch_right - 16.0 + 16 * 0.79 + 0.66 + 2.0}]
paint_rect nwell [expr {$well_left - 1.5}] [expr {$well_bottom - 1.5}] \
    [expr {$well_right + 1.5}] [expr {$well_top + 1.5}]
ring $well_left $well_bottom $well_right $well_top 0.9 mvnsubdiff mvnsc
# the well ring takes VOUT
set well_tie [expr {$well_top - 1.0}]
run $well_tie [expr {$well_right + 0.45}] $left_spine(VOUT) [list [expr {$well_right + 0.45}]]
dict lappend spine_points VOUT $well_tie

dict lappend spine_points S0 $trim_node(S0) $y_s0
foreach name {S1 S2 S3 S4 VOUT} { dict lappend spine_points $name $trim_node($name) }
dict for {name ys} $spine_points { spine $left_spine($name) $ys }

# the tap 19 units above FB rises on metal3 over the top row and out past the ring
lassign $tap_joint tap_x tap_y
set tap_out [expr {$y_high + 0.9 + 2.0}]
spine $tap_x [list $tap_y $tap_out]

# ports
port_label VSS metal1 [expr {$x_low - 0.8}] [expr {($y_low + $y_high) / 2.0}]
port_label VOUT metal2 [expr {$right_spine(FB) + 2.5}] $trim_node(VOUT)
port_label FB metal3 $right_spine(FB) [expr {$fb_strap + 1.0}]
port_label TAP metal3 $tap_x $tap_out

select top cell
puts "tnr_divider: [box width] by [box height] internal units"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
