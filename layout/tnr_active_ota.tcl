set output build/layout/tnr_active_ota.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
source [file join [file dirname [info script]] .. tcl layout.tcl]

# metal around each cut, widened sideways where the rules ask for more on one side
proc via {types x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    set pads {via1 {metal1 0.06 0 metal2 0.06 0} via2 {metal2 0.09 0 metal3 0.05 0.05} via3 {metal3 0.09 0.09 metal4 0.14 0.14}}
    foreach type $types {
        foreach {layer dx dy} [dict get $pads $type] {
            rect $layer [expr {$x - $h - $dx}] [expr {$y - $h - $dy}] [expr {$x + $h + $dx}] [expr {$y + $h + $dy}]
        }
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a device cell made once by the kit's generator, then placed by its origin
proc device {kind args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind} unit_$kind {*}$args
    set cell [instance list celldef unit_$kind]
    select cell unit_$kind
    delete
    return $cell
}

proc transistor {kind args} {
    return [device $kind {*}$args guard 0 topc 1 botc 0]
}

load tnr_active_ota
snap internal

set pair_l 0.9
set load_w 8
set load_l 5.4
set pair [transistor nfet_g5v0d10v5 w 12.5 l $pair_l nf 1]
set load [transistor pfet_g5v0d10v5 w $load_w l $load_l nf 1]
set enable [transistor nfet_g5v0d10v5 w 4 l 1 nf 1]
set preset [transistor pfet_g5v0d10v5 w 1 l 0.5 nf 1]
set long_p [transistor pfet_g5v0d10v5 w 0.42 l 20 nf 1]
set long_n [transistor nfet_g5v0d10v5 w 0.42 l 20 nf 1]
set capacitor [device cap_mim_m3_1 w 15 l 15]

# input pair, 8 fingers a side, ABBAABBA over BAABBAAB, a dummy at each row end
# A is M1 (gate FB, drain MIR), B is M2 (gate VREF, drain OAS), every source on the left
set pitch [expr {$pair_l + 1.2}]
set strip [expr {$pair_l / 2.0 + 0.145}]
set rows {3.125 {D A B B A A B B A D} 19.625 {D B A A B B A A B D}}
set track(TAIL) -4.5
set track(MIR) -0.2
set track(OAS) 3.5
set gate(FB) 7.125
set gate(VREF) 8.025
set column(FB) 2.2
set column(MIR) 4.35
set column(TAIL) 5.5
set column(OAS) 7.25
set column(VREF) 8.8
set xfirst [expr {$pitch - $strip - 0.19}]
set xlast [expr {8 * $pitch + $strip + 0.19}]
set pair_ring [list -2.2 -9.6 [expr {9 * $pitch + 2.2}] 28.75]
set finger 0
foreach {y order} $rows {
    set i 0
    set last [expr {[llength $order] - 1}]
    foreach role $order {
        set x [expr {$i * $pitch}]
        place $pair finger_$finger 0 $x $y
        incr finger
        switch $role {
            D {
                set left [expr {$i == 0 ? [lindex $pair_ring 0] - 0.1 : $x - 0.8}]
                set right [expr {$i != $last ? $x + 0.8 : [lindex $pair_ring 2] + 0.1}]
                rect metal1 $left [expr {$y + 6.03}] $right [expr {$y + 6.49}]
            }
            A - B {
                set drain [expr {$role eq "A" ? "MIR" : "OAS"}]
                set input [expr {$role eq "A" ? "FB" : "VREF"}]
                via via1 [expr {$x - $strip}] [expr {$y + $track(TAIL)}] 0.26
                via via1 [expr {$x + $strip}] [expr {$y + $track($drain)}] 0.26
                rect metal1 [expr {$x - 0.13}] [expr {$y + 6.3}] [expr {$x + 0.13}] [expr {$y + $gate($input) + 0.25}]
                via via1 $x [expr {$y + $gate($input)}] 0.26
            }
        }
        incr i
    }
    foreach net {TAIL MIR OAS} {
        rect metal2 $xfirst [expr {$y + $track($net) - 0.25}] $xlast [expr {$y + $track($net) + 0.25}]
        via via2 $column($net) [expr {$y + $track($net)}]
    }
    foreach net {FB VREF} {
        rect metal2 $xfirst [expr {$y + $gate($net) - 0.25}] $xlast [expr {$y + $gate($net) + 0.25}]
        via via2 $column($net) [expr {$y + $gate($net)}]
    }
}
set ybottom [lindex $rows 0]
set ytop [lindex $rows end-1]

# FB and VREF leave on the bottom row's gate tracks to the west edge
set west -3.5
foreach net {FB VREF} {
    rect metal2 $west [expr {$ybottom + $gate($net) - 0.25}] $xfirst [expr {$ybottom + $gate($net) + 0.25}]
}

# tail enable, drain on TAIL, source on IAO
set enable_strip 0.645
set x5 [expr {$column(TAIL) - $enable_strip}]
set y5 -6.2
set column(IAO) [expr {$x5 - $enable_strip}]
set column(ACT) 2.9
place $enable tail_enable 0 $x5 $y5
via {via1 via2} $column(TAIL) [expr {$y5 - 0.155}]
via {via1 via2} $column(IAO) [expr {$y5 - 0.155}]
via via1 $x5 [expr {$y5 + 2.12}] 0.26
rect metal2 [expr {$column(ACT) - 0.2}] [expr {$y5 + 1.92}] [expr {$x5 + 0.2}] [expr {$y5 + 2.32}]
via via2 $column(ACT) [expr {$y5 + 2.12}]

# mirror load, 16 unit fingers of W 8 and L 5.4 in two rows of 8 between dummies
# M4 has 9 units (B) and M3 has 7 (A); the lower row is symmetric about its centre,
# and the upper row holds the odd unit of each, so the rows are symmetric except there
set load_pitch [expr {$load_l + 1.1}]
set load_strip [expr {$load_l / 2.0 + 0.145}]
# gate contact on top, up by half the width beyond the W 4 unit's
set load_rise [expr {($load_w - 4) / 2.0}]
set load_gap 10.0
set ym [expr {[lindex $pair_ring 3] + 3.28 + 3.27 + $load_rise}]
set load_track(VIN) -1.4
set load_track(MIR) -0.4
set load_track(OAS) 0.6
set load_rows [list $ym BABAABAB [expr {$ym + $load_gap}] BABBABAB]
# the row starts right of x = 0, so that the ring's west side lines up with the pair's
set load_x0 [expr {$load_strip + 1.2 - 2.2}]
set last_dummy [expr {$load_x0 + 9 * $load_pitch}]
set x6 [expr {$last_dummy + $load_strip + 0.115 + 2.14}]
set mirror_ring [list -2.2 [expr {$ym - 3.27 - $load_rise}] [expr {$x6 + 1.5}] [expr {$ym + $load_gap + 3.3 + $load_rise}]]
set east [expr {[lindex $mirror_ring 2] + 0.9}]
set vin_left [expr {[lindex $mirror_ring 0] - 0.225}]
set vin_right [expr {[lindex $mirror_ring 2] + 0.225}]
set first_unit [expr {$load_x0 + $load_pitch}]
set last_unit [expr {$load_x0 + 8 * $load_pitch}]
# MIR and OAS tracks reach west to their columns
set track_west [expr {$column(MIR) - 0.35}]
set k 0
foreach {yr units} $load_rows {
    set order [concat D [split $units ""] D]
    set gate_y [expr {$yr + $load_rise}]
    set i 0
    foreach role $order {
        set x [expr {$load_x0 + $i * $load_pitch}]
        place $load load_${role}_$k 0 $x $yr
        incr k
        via via1 [expr {$x - $load_strip}] [expr {$yr + $load_track(VIN)}] 0.26
        switch $role {
            D {
                rect metal1 [expr {$x - $load_strip - 0.115}] [expr {$gate_y + 1.76}] [expr {$x + $load_strip + 0.115}] [expr {$gate_y + 2.255}]
            }
            A {
                via via1 [expr {$x + $load_strip}] [expr {$yr + $load_track(MIR)}] 0.26
                # diode, the drain strip reaches the gate line
                rect metal1 [expr {$x + $load_strip - 0.115}] [expr {$gate_y + 1.76}] [expr {$x + $load_strip + 0.115}] [expr {$gate_y + 2.255}]
            }
            B {
                via via1 [expr {$x + $load_strip}] [expr {$yr + $load_track(OAS)}] 0.26
            }
        }
        incr i
    }
    rect metal1 [expr {$first_unit - $load_l / 2.0 + 0.02}] [expr {$gate_y + 2.025}] [expr {$last_unit + $load_l / 2.0 - 0.02}] [expr {$gate_y + 2.255}]
    rect metal2 [expr {$vin_left - 0.2}] [expr {$yr + $load_track(VIN) - 0.25}] [expr {$vin_right + 0.2}] [expr {$yr + $load_track(VIN) + 0.25}]
    via via1 $vin_left [expr {$yr + $load_track(VIN)}] 0.26
    via via1 $vin_right [expr {$yr + $load_track(VIN)}] 0.26
    rect metal2 $track_west [expr {$yr + $load_track(MIR) - 0.25}] [expr {$last_unit + $load_strip + 0.2}] [expr {$yr + $load_track(MIR) + 0.25}]
    set oas_end [expr {$yr == $ym ? $east : $last_unit + $load_strip + 0.2}]
    rect metal2 $track_west [expr {$yr + $load_track(OAS) - 0.25}] $oas_end [expr {$yr + $load_track(OAS) + 0.25}]
    via via2 $column(MIR) [expr {$yr + $load_track(MIR)}]
    via via2 $column(OAS) [expr {$yr + $load_track(OAS)}]
}
set ym_top [expr {$ym + $load_gap}]

# OAS preset beside the lower mirror row, source on VIN, drain on OAS, gate on PRESET
place $preset oas_preset 0 $x6 $ym
rect metal1 [expr {$x6 - 0.51}] [expr {$ym + $load_track(VIN) - 0.13}] [expr {$x6 - 0.28}] [expr {$ym - 0.6}]
via via1 [expr {$x6 - 0.395}] [expr {$ym + $load_track(VIN)}] 0.26
via via1 [expr {$x6 + 0.395}] [expr {$ym + 0.2}] 0.26
rect metal2 [expr {$x6 + 0.2}] [expr {$ym + 0.07}] [expr {$x6 + 0.59}] [expr {$ym + $load_track(OAS) + 0.25}]
rect metal1 [expr {$x6 - 0.13}] [expr {$ym + 0.6}] [expr {$x6 + 0.13}] [expr {$ym + 1.73}]
via {via1 via2} $x6 [expr {$ym + 1.6}]
set column(PRESET) $x6

# preset delay, four long devices in a column, nfets below in their own ring
# M10 READY to DELAYN and M9 DELAYN to PRESET, gates on VIN
# M7 READY to DELAY and M8 DELAY to PRESET, gates on VSS
set xd 40.0
set delay_p_ring {28.5 -9.6 51.5 -3.0}
set delay_n_ring {28.5 0.28 51.5 6.2}
set column(READY) 53.8
set column(VIN) 47.0
set column(VSS) 41.0
set delay {
    M10 -7.2 n DELAYN READY
    M9 -4.7 n DELAYN PRESET
    M8 2.0 p DELAY PRESET
    M7 4.5 p DELAY READY
}
foreach {name y type left right} $delay {
    place [expr {$type eq "n" ? $long_n : $long_p}] delay_$name 0 $xd $y
    set centre [expr {$type eq "n" ? -0.155 : -0.18}]
    set gate_centre [expr {$type eq "n" ? 0.33 : 0.35}]
    set ends($name) [expr {$y + $centre}]
    rect metal1 29.3 [expr {$y + $centre - 0.15}] [expr {$xd - 10.03}] [expr {$y + $centre + 0.15}]
    via via1 [expr {$xd + 10.145}] [expr {$y + $centre}] 0.26
    rect metal2 [expr {$xd + 10.145 - 0.19}] [expr {$y + $centre - 0.2}] [expr {$column($right) + 0.2}] [expr {$y + $centre + 0.2}]
    via via2 $column($right) [expr {$y + $centre}]
    set supply [expr {$type eq "n" ? "VIN" : "VSS"}]
    via {via1 via2} $column($supply) [expr {$y + $gate_centre}]
}
rect metal1 29.3 [expr {$ends(M10) - 0.15}] 29.55 [expr {$ends(M9) + 0.15}]
rect metal1 29.3 [expr {$ends(M8) - 0.15}] 29.55 [expr {$ends(M7) + 0.15}]

# preset capacitor, bottom plate to VSS on its east side, top plate out over its north edge
set cap_x 31.43
set cap_y 20.0
set preset_strap [expr {$cap_y + 8.9}]
place $capacitor preset_capacitor 0 $cap_x $cap_y
rect metal3 39.8 [expr {$cap_y - 7.0}] [expr {$column(VSS) + 0.2}] [expr {$cap_y - 6.0}]
rect metal4 [expr {$cap_x - 1.0}] [expr {$cap_y + 6.0}] [expr {$cap_x + 1.0}] [expr {$preset_strap + 0.5}]
rect metal4 [expr {$cap_x - 1.0}] [expr {$preset_strap - 0.5}] [expr {$column(PRESET) + 0.3}] [expr {$preset_strap + 0.5}]
via via3 $column(PRESET) $preset_strap 0.32

# vertical nets on metal3
set south -10.05
rect metal3 [expr {$column(FB) - 0.2}] [expr {$ybottom + $gate(FB)}] [expr {$column(FB) + 0.2}] [expr {$ytop + $gate(FB)}]
rect metal3 [expr {$column(VREF) - 0.2}] [expr {$ybottom + $gate(VREF)}] [expr {$column(VREF) + 0.2}] [expr {$ytop + $gate(VREF)}]
rect metal3 [expr {$column(TAIL) - 0.2}] [expr {$y5 - 0.155}] [expr {$column(TAIL) + 0.2}] [expr {$ytop + $track(TAIL)}]
rect metal3 [expr {$column(MIR) - 0.2}] [expr {$ybottom + $track(MIR)}] [expr {$column(MIR) + 0.2}] [expr {$ym_top + $load_track(MIR)}]
rect metal3 [expr {$column(OAS) - 0.2}] [expr {$ybottom + $track(OAS)}] [expr {$column(OAS) + 0.2}] [expr {$ym_top + $load_track(OAS)}]
rect metal3 [expr {$column(IAO) - 0.2}] $south [expr {$column(IAO) + 0.2}] [expr {$y5 - 0.155}]
rect metal3 [expr {$column(ACT) - 0.2}] $south [expr {$column(ACT) + 0.2}] [expr {$y5 + 2.12}]
rect metal3 [expr {$column(PRESET) - 0.2}] $south [expr {$column(PRESET) + 0.2}] [expr {$ym + 1.6}]
rect metal3 [expr {$column(READY) - 0.2}] $south [expr {$column(READY) + 0.2}] $ends(M7)
rect metal3 [expr {$column(VIN) - 0.2}] $south [expr {$column(VIN) + 0.2}] [expr {[lindex $mirror_ring 1] - 0.225}]
rect metal3 [expr {$column(VSS) - 0.2}] [expr {[lindex $delay_p_ring 3] + 0.225}] [expr {$column(VSS) + 0.2}] [expr {$cap_y - 6.0}]

# guard rings, the wells, and the joins of each ring to its supply
ring {*}$pair_ring mvpsd mvpsc
ring {*}$delay_p_ring mvpsd mvpsc
rect metal1 13.6 $south 28.1 [expr {$south + 0.45}]
via {via1 via2} $column(VSS) [expr {[lindex $delay_p_ring 3] + 0.225}]
lassign $mirror_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.78}] [expr {$y1 - 0.78}] [expr {$x2 + 0.78}] [expr {$y2 + 0.78}]
ring {*}$mirror_ring mvnsd mvnsc
via {via1 via2} $column(VIN) [expr {$y1 - 0.225}]
lassign $delay_n_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.78}] [expr {$y1 - 0.78}] [expr {$x2 + 0.78}] [expr {$y2 + 0.78}]
ring {*}$delay_n_ring mvnsd mvnsc
via {via1 via2} $column(VIN) [expr {$y1 - 0.225}]
via {via1 via2} $column(VIN) [expr {$y2 + 0.225}]

set index 1
foreach net {VIN IAO ACT READY PRESET} {
    pin $net metal3 [expr {$column($net) - 0.2}] $south [expr {$column($net) + 0.2}] [expr {$south + 0.4}] $index
    incr index
}
pin VSS metal1 20.0 $south 21.0 [expr {$south + 0.45}] $index
incr index
foreach net {FB VREF} {
    pin $net metal2 $west [expr {$ybottom + $gate($net) - 0.25}] [expr {$west + 0.4}] [expr {$ybottom + $gate($net) + 0.25}] $index
    incr index
}
pin OAS metal2 [expr {$east - 0.4}] [expr {$ym + $load_track(OAS) - 0.25}] $east [expr {$ym + $load_track(OAS) + 0.25}] $index

write_checked $output
