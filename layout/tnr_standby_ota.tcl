set output build/layout/tnr_standby_ota.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
source [file join [file dirname [info script]] .. tcl layout.tcl]

load tnr_standby_ota
snap internal

set pair [device nfet_g5v0d10v5 w 12.5 l 2 nf 1]
set load [device pfet_g5v0d10v5 w 2.5 l 20 nf 1]
set enable [device nfet_g5v0d10v5 w 2 l 1 nf 1]

# input pair, ABBA over BAAB, a dummy at each row end
# A is M1 (gate FB, drain MIR), B is M2 (gate VREF, drain PGS)
set pitch 3.2
set rows {3.125 {D A B B A D} 19.625 {D B A A B D}}
set track(TAIL) -4.5
set track(MIR) -0.2
set track(PGS) 3.5
set gate(FB) 7.125
set gate(VREF) 8.025
set xfirst [expr {$pitch - 1.3}]
set xlast [expr {4 * $pitch + 1.3}]
set finger 0
foreach {y order} $rows {
    set i 0
    foreach role $order {
        set x [expr {$i * $pitch}]
        place $pair finger_$finger 0 $x $y
        incr finger
        switch $role {
            D {
                set left [expr {$i == 0 ? -2.3 : $x - 1.26}]
                set right [expr {$i == 0 ? $x + 1.26 : 18.3}]
                rect metal1 $left [expr {$y + 6.03}] $right [expr {$y + 6.49}]
            }
            A - B {
                set drain [expr {$role eq "A" ? "MIR" : "PGS"}]
                set input [expr {$role eq "A" ? "FB" : "VREF"}]
                via via1 [expr {$x - 1.145}] [expr {$y + $track(TAIL)}] 0.26
                via via1 [expr {$x + 1.145}] [expr {$y + $track($drain)}] 0.26
                rect metal1 [expr {$x - 0.13}] [expr {$y + 6.3}] [expr {$x + 0.13}] [expr {$y + $gate($input) + 0.25}]
                via via1 $x [expr {$y + $gate($input)}] 0.26
            }
        }
        incr i
    }
    foreach net {TAIL MIR PGS} {
        rect metal2 $xfirst [expr {$y + $track($net) - 0.25}] $xlast [expr {$y + $track($net) + 0.25}]
    }
    foreach net {FB VREF} {
        rect metal2 $xfirst [expr {$y + $gate($net) - 0.25}] $xlast [expr {$y + $gate($net) + 0.25}]
    }
    via via2 3.2 [expr {$y + $gate(FB)}]
    via via2 12.8 [expr {$y + $gate(VREF)}]
    via via2 8.0 [expr {$y + $track(TAIL)}]
    via via2 6.02 [expr {$y + $track(MIR)}]
    via via2 9.62 [expr {$y + $track(PGS)}]
}
set ybottom [lindex $rows 0]
set ytop [lindex $rows 2]

# tail enable, drain on TAIL, source on ISB
set x5 7.355
set y5 -6.5
place $enable tail_enable 0 $x5 $y5
via {via1 via2} 8.0 [expr {$y5 - 0.155}]
via {via1 via2} 6.71 [expr {$y5 - 0.155}]
via via1 $x5 [expr {$y5 + 1.12}] 0.26
rect metal2 4.6 [expr {$y5 + 0.92}] [expr {$x5 + 0.2}] [expr {$y5 + 1.32}]
via via2 4.8 [expr {$y5 + 1.12}]

# mirror load, each side two devices in series, one above the other, turned so that the long gates run upwards
# the lower device of each column ends on MIR or PGS, the upper one on VIN
set ylower 43.32
set yupper [expr {$ylower + 21.6}]
set loads {2.6 D 6.2 M3 9.8 M4 13.4 D}
foreach {x role} $loads {
    foreach {y part} [list $ylower B $yupper A] {
        place $load load_${role}${part}_$x 90 $x $y
    }
    # series node, and the gates of both devices joined
    rect metal1 [expr {$x - 1.0}] [expr {$ylower + 10.03}] [expr {$x + 0.6}] [expr {$yupper - 10.03}]
    rect metal1 [expr {$x + 1.275}] [expr {$ylower + 9.9}] [expr {$x + 1.505}] [expr {$yupper - 9.9}]
    rect metal1 [expr {$x - 1.0}] [expr {$yupper + 10.1}] [expr {$x + 0.6}] [expr {$yupper + 10.9}]
    switch $role {
        D {
            foreach y [list $ylower $yupper] {
                rect metal1 [expr {$x + 1.0}] [expr {$y + 9.8}] [expr {$x + 1.505}] [expr {$y + 10.26}]
                rect metal1 [expr {$x + 1.0}] [expr {$y - 10.26}] [expr {$x + 1.505}] [expr {$y - 9.8}]
            }
            rect metal1 [expr {$x - 1.0}] 31.93 [expr {$x + 0.6}] [expr {$ylower - 10.1}]
        }
        M3 {
            rect metal1 [expr {$x + 1.0}] [expr {$ylower - 10.26}] [expr {$x + 1.505}] [expr {$ylower - 9.8}]
            via via1 [expr {$x + 1.39}] $ylower 0.26
        }
        M4 {
            via via1 [expr {$x + 1.39}] $ylower 0.26
        }
    }
}
rect metal2 7.4 [expr {$ylower - 0.25}] 11.4 [expr {$ylower + 0.25}]
rect metal1 -0.1 [expr {$yupper + 10.7}] 16.1 [expr {$yupper + 11.2}]
via {via1 via2} 6.02 [expr {$ylower - 10.145}]
via {via1 via2} 9.62 [expr {$ylower - 10.145}]

# vertical nets on metal3
set ringtop [expr {$yupper + 11.73}]
rect metal3 3.0 -10.0 3.4 [expr {$ytop + $gate(FB) + 0.2}]
rect metal3 12.6 -10.0 13.0 [expr {$ytop + $gate(VREF) + 0.2}]
rect metal3 4.6 -10.0 5.0 [expr {$y5 + 1.32}]
rect metal3 6.51 -10.0 6.91 [expr {$y5 + 0.05}]
rect metal3 7.8 [expr {$y5 - 0.355}] 8.2 [expr {$ytop + $track(TAIL) + 0.2}]
rect metal3 5.82 [expr {$ybottom + $track(MIR) - 0.2}] 6.22 [expr {$ylower - 9.945}]
rect metal3 9.42 [expr {$ybottom + $track(PGS) - 0.2}] 9.82 [expr {$ringtop + 0.8}]

# guard rings, and the well of the mirror
ring -2.2 -9.0 18.2 [expr {$ytop + 9.125}] mvpsd mvpsc
rect nwell -0.78 31.25 16.78 [expr {$ringtop + 0.78}]
ring 0.0 32.03 16.0 $ringtop mvnsd mvnsc

pin VIN metal1 -0.45 [expr {$ylower - 0.5}] 0.0 [expr {$ylower + 0.5}] 1
pin VSS metal1 -2.65 3.0 -2.2 4.0 2
pin VREF metal3 12.6 -10.0 13.0 -9.6 3
pin FB metal3 3.0 -10.0 3.4 -9.6 4
pin PGS metal3 9.42 [expr {$ringtop + 0.4}] 9.82 [expr {$ringtop + 0.8}] 5
pin ISB metal3 6.51 -10.0 6.91 -9.6 6
pin ACTB metal3 4.6 -10.0 5.0 -9.6 7

write_checked $output
