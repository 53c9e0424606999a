set output build/layout/tnr_limit.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
source [file join [file dirname [info script]] .. tcl layout.tcl]

# metal around each cut, widened sideways where the rules ask for more on one side
proc via {types x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    set pads {via1 {metal1 0.06 0 metal2 0.06 0} via2 {metal2 0.09 0 metal3 0.05 0.05} via3 {metal3 0.06 0.06 metal4 0.06 0.06}}
    foreach type $types {
        foreach {layer dx dy} [dict get $pads $type] {
            rect $layer [expr {$x - $h - $dx}] [expr {$y - $h - $dy}] [expr {$x + $h + $dx}] [expr {$y + $h + $dy}]
        }
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

load tnr_limit
snap internal

set follower [device nfet_05v0_nvt w 5 l 1 nf 2]
set mirror [device nfet_g5v0d10v5 w 1 l 2 nf 1]
set reset [device nfet_g5v0d10v5 w 1 l 1 nf 1]
set source [device pfet_g5v0d10v5 w 2 l 2 nf 1]
set diode [device pfet_g5v0d10v5 w 1 l 1 nf 1]
set cascode [device pfet_g5v0d10v5 w 5 l 1 nf 4]
set end [device pfet_g5v0d10v5 w 5 l 1 nf 1]

set south -5.0

# dummy with every terminal on the metal1 block that covers it
proc dummy {cell name x y half bottom top} {
    place $cell $name 0 $x $y
    rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# native follower M8, drain VIN in the middle, source OAS at both sides, gate ILP
set x8 2.0
place $follower follower 0 $x8 0
foreach x [list [expr {$x8 - 1.29}] [expr {$x8 + 1.29}]] {via via1 $x -1.8 0.26}
rect metal2 [expr {$x8 - 1.5}] -2.05 [expr {$x8 + 1.5}] -1.55
rect metal2 [expr {$x8 - 0.2}] $south [expr {$x8 + 0.2}] -1.55
rect metal1 [expr {$x8 - 1.125}] 2.505 [expr {$x8 + 1.125}] 2.95
via via1 [expr {$x8 + 1.0}] 2.73 0.26
via via2 [expr {$x8 + 1.0}] 2.73
via via1 $x8 0.6 0.26

# hold reset M7, source VSS, drain ILP, gate ACTB
set xhold 7.355
set x7 [expr {$xhold - 0.645}]
place $reset hold_reset 0 $x7 0
rect metal1 [expr {$x7 - 0.76}] -1.2 [expr {$x7 - 0.53}] -0.655
rect metal1 [expr {$x7 - 0.48}] 0.505 [expr {$x7 + 0.48}] 1.0
via via1 $x7 0.8 0.26
rect metal2 [expr {$x7 - 0.15}] $south [expr {$x7 + 0.15}] 0.93
via via1 $xhold -0.325 0.26
via via2 $xhold -0.325

# sense mirror, M4 (a tenth) between five units of M3 on each side, a dummy at each end
set pitch 3.0
set order {D A A A A A B A A A A A D}
set xfirst 10.2
set i 0
foreach role $order {
    set x [expr {$xfirst + $i * $pitch}]
    set unit($i) $x
    if {$role eq "D"} {
        dummy $mirror sense_dummy_$i $x 0 1.26 -1.2 0.735
    } else {
        place $mirror sense_$i 0 $x 0
        rect metal1 [expr {$x - 1.26}] -1.2 [expr {$x - 1.03}] -0.655
        if {$role eq "A"} {
            via via1 [expr {$x + 1.145}] -0.325 0.26
        } else {
            set xmirror [expr {$x + 1.145}]
            via via1 $xmirror 0.215 0.26
        }
    }
    incr i
}
set xsense_end [expr {$unit(11) + 0.98}]
rect metal1 [expr {$unit(1) - 0.98}] 0.505 $xsense_end 0.9
via via1 $unit(1) 0.7 0.26
rect metal2 [expr {$unit(1) - 0.15}] -0.455 [expr {$unit(1) + 0.15}] 0.83
set xilim 45.3
rect metal2 [expr {$unit(1) - 0.15}] -0.455 [expr {$xilim + 0.3}] -0.195
via via2 $xilim -0.325
rect metal1 5.15 -3.4 48.3 -1.2

# rings of the substrate, native apart from the others
ring -0.25 -3.4 4.25 3.6 mvpsd mvpsc
ring 5.15 -3.4 48.3 3.6 mvpsd mvpsc

# wells of the PMOS devices, one for each body net
set ywell 6.88
set ym 9.08
set ys 10.47
set wells [list vin -0.38 14.38 12.08 vout 16.4 26.18 12.08 sns 28.2 41.98 14.78]
foreach {net left right top} $wells {
    rect nwell $left 6.1 $right $top
    ring [expr {$left + 0.78}] $ywell [expr {$right - 0.78}] [expr {$top - 0.78}] mvnsd mvnsc
}

# output mirror M5 and M6, side by side between dummies, sources outside
set xv 2.5
dummy $source output_dummy_left [expr {$xv}] $ym 1.26 7.48 [expr {$ym + 1.255}]
place $source output_diode 0 [expr {$xv + 3}] $ym
place $source output_mirror 0 [expr {$xv + 6}] $ym
dummy $source output_dummy_right [expr {$xv + 9}] $ym 1.26 7.48 [expr {$ym + 1.255}]
rect metal1 0.4 $ywell 13.6 7.48
rect metal1 [expr {$xv + 3 - 1.26}] 7.48 [expr {$xv + 3 - 1.03}] [expr {$ym - 1.18}]
rect metal1 [expr {$xv + 6 + 1.03}] 7.48 [expr {$xv + 6 + 1.26}] [expr {$ym - 1.18}]
rect metal1 [expr {$xv + 3 + 1.03}] [expr {$ym + 0.8}] [expr {$xv + 3 + 1.26}] [expr {$ym + 1.45}]
rect metal1 [expr {$xv + 3 - 0.98}] [expr {$ym + 1.025}] [expr {$xv + 6 + 0.98}] [expr {$ym + 1.45}]
set xgate [expr {$xv + 3.5}]
via via1 $xgate [expr {$ym + 1.3}] 0.26
via via1 $xhold [expr {$ym - 0.2}] 0.26
via via2 $xhold [expr {$ym - 0.2}]

# MIRROR from M4 up to the output mirror
rect metal2 [expr {$xmirror - 0.15}] 0.085 [expr {$xmirror + 0.15}] 5.45
rect metal2 [expr {$xgate - 0.15}] 5.15 [expr {$xmirror + 0.15}] 5.45
rect metal2 [expr {$xgate - 0.15}] 5.15 [expr {$xgate + 0.15}] [expr {$ym + 1.43}]

# VIN from the follower's drain to the well's ring
rect metal2 [expr {$x8 - 0.15}] 0.47 [expr {$x8 + 0.15}] 6.785
via via1 $x8 6.655 0.26

# cascode bias diode M1 between dummies, source and well on VOUT
set x1 21.3
dummy $diode bias_dummy_left [expr {$x1 - 2.5}] $ym 0.76 7.88 [expr {$ym + 0.755}]
place $diode bias_diode 0 $x1 $ym
dummy $diode bias_dummy_right [expr {$x1 + 2.5}] $ym 0.76 7.88 [expr {$ym + 0.755}]
rect metal1 17.18 $ywell 25.4 7.88
rect metal1 [expr {$x1 - 0.76}] 7.88 [expr {$x1 - 0.53}] [expr {$ym - 0.68}]
rect metal1 [expr {$x1 + 0.53}] [expr {$ym + 0.3}] [expr {$x1 + 0.76}] [expr {$ym + 0.95}]
rect metal1 [expr {$x1 - 0.48}] [expr {$ym + 0.525}] [expr {$x1 + 0.76}] [expr {$ym + 0.95}]
via via1 $x1 [expr {$ym + 0.74}] 0.26
set xvout 18.0
via via1 $xvout 6.655 0.26
via via2 $xvout 6.655

# sense cascode M2, four fingers between dummies, source and well on SNS
set x2 35.1
dummy $end cascode_dummy_left [expr {$x2 - 4.5}] $ys 0.76 7.47 [expr {$ys + 2.755}]
place $cascode cascode 0 $x2 $ys
dummy $end cascode_dummy_right [expr {$x2 + 4.5}] $ys 0.76 7.47 [expr {$ys + 2.755}]
rect metal1 28.98 $ywell 41.2 7.47
foreach k {0 2 4} {
    set x [expr {$x2 - 2.58 + 1.29 * $k}]
    rect metal1 [expr {$x - 0.115}] 7.47 [expr {$x + 0.115}] [expr {$ys - 2.68}]
}
foreach k {1 3} {via via1 [expr {$x2 - 2.58 + 1.29 * $k}] $ys 0.26}
rect metal2 [expr {$x2 - 1.5}] [expr {$ys - 0.25}] [expr {$xilim + 0.3}] [expr {$ys + 0.25}]
via via2 $xilim $ys
rect metal1 [expr {$x2 - 2.415}] [expr {$ys + 2.525}] [expr {$x2 + 2.415}] [expr {$ys + 2.95}]
via via1 $x2 [expr {$ys + 2.74}] 0.26

# ILC from the diode to the cascode gate and the north edge
set xilc 27.2
set yilc 15.0
rect metal2 [expr {$x1 - 0.15}] [expr {$ym + 0.59}] [expr {$xilc + 0.15}] [expr {$ym + 0.89}]
rect metal2 [expr {$x2 - 0.15}] [expr {$ys + 2.61}] [expr {$x2 + 0.15}] [expr {$yilc + 0.15}]
rect metal2 [expr {$xilc - 0.15}] $yilc [expr {$x2 + 0.15}] [expr {$yilc + 0.3}]

# hold capacitor C1, top plate ILP, bottom plate VSS
set xc 13.43
set yc 28.7
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 hold_capacitor w 25 l 25
set capacitor [instance list celldef hold_capacitor]
select cell hold_capacitor
delete
place $capacitor hold_capacitor 0 $xc $yc
set north [expr {$yc + 12.7}]
via via3 $xhold 14.2
rect metal4 [expr {$xhold - 0.3}] 13.94 [expr {$xhold + 0.3}] [expr {$yc - 12.2}]
set xground 15.4
rect metal3 [expr {$xground - 0.4}] 3.625 [expr {$xground + 0.4}] [expr {$yc - 12.5}]
via via1 $xground 3.825 0.26
via via2 $xground 3.825

# vertical nets on metal3
rect metal3 [expr {$x8 + 0.8}] 2.48 [expr {$xhold + 0.2}] 2.98
rect metal3 [expr {$xhold - 0.2}] $south [expr {$xhold + 0.2}] 14.46
rect metal3 [expr {$xvout - 0.2}] $south [expr {$xvout + 0.2}] 6.855
rect metal3 [expr {$xilim - 0.2}] $south [expr {$xilim + 0.2}] [expr {$ys + 0.2}]
rect metal2 [expr {$xilc - 0.15}] [expr {$ym + 0.59}] [expr {$xilc + 0.15}] $north

# SNS to the east edge
set east 49.2
via via1 41.425 [expr {$ys + 2.0}] 0.26
rect metal2 41.3 [expr {$ys + 1.75}] $east [expr {$ys + 2.25}]

pin OAS metal2 [expr {$x8 - 0.2}] $south [expr {$x8 + 0.2}] [expr {$south + 0.4}] 5
pin SNS metal2 [expr {$east - 0.4}] [expr {$ys + 1.75}] $east [expr {$ys + 2.25}] 4
pin VIN metal1 -0.05 8.0 0.4 9.0 1
pin VSS metal1 -0.7 -1.0 -0.25 0.0 2
pin VOUT metal3 [expr {$xvout - 0.2}] $south [expr {$xvout + 0.2}] [expr {$south + 0.4}] 3
pin ILIM metal3 [expr {$xilim - 0.2}] $south [expr {$xilim + 0.2}] [expr {$south + 0.4}] 6
pin ILC metal2 [expr {$xilc - 0.15}] [expr {$north - 0.4}] [expr {$xilc + 0.15}] $north 7
pin ILP metal3 [expr {$xhold - 0.2}] $south [expr {$xhold + 0.2}] [expr {$south + 0.4}] 8
pin ACTB metal2 [expr {$x7 - 0.15}] $south [expr {$x7 + 0.15}] [expr {$south + 0.4}] 9
write_checked $output
