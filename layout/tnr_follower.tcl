set output build/layout/tnr_follower.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}
source [file join [file dirname [info script]] .. tcl layout.tcl]

load tnr_follower
snap internal

# M1 is ten fingers of 5 um, M2 and M3 one finger each
set follower [device nfet_05v0_nvt w 5 l 1 nf 10]
set switch [device nfet_g5v0d10v5 w 4 l 1 nf 1]

# follower, source strips on PGA and drain strips on VIN
place $follower follower 0 0 0
set track(PGA) -1.8
set track(VIN) 0.2
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {-6.45 + 1.29 * $k}]
    via via1 $x $track([expr {$k % 2 ? "VIN" : "PGA"}]) 0.26
}
rect metal1 -6.285 2.505 6.285 2.95
via via1 -5.8 2.73 0.26

# sink and bleed switches
set x2 10.5
set x3 13.5
place $switch sink_enable 0 $x2 0
place $switch bleed_enable 0 $x3 0
via via1 [expr {$x2 - 0.645}] $track(PGA) 0.26
via via1 [expr {$x2 + 0.645}] -0.6 0.26
via via2 [expr {$x2 + 0.645}] -0.6
via via1 [expr {$x3 - 0.645}] 0.8 0.26
via via2 [expr {$x3 - 0.645}] 0.8
via via1 [expr {$x3 + 0.645}] -0.6 0.26
via via2 [expr {$x3 + 0.645}] -0.6
rect metal1 [expr {$x2 - 0.48}] 2.005 [expr {$x3 + 0.48}] 2.4
via via1 12.0 2.2 0.26

# guard rings, joined
ring -7.4 -3.4 7.4 3.6 mvpsd mvpsc
ring 8.8 -3.4 15.2 3.6 mvpsd mvpsc
rect metal1 7.85 -3.85 8.35 4.05

# wires to the edges
set west -8.6
set east 16.4
set south -4.6
set north 4.8
rect metal2 $west 2.48 -5.6 2.98
rect metal2 $west [expr {$track(VIN) - 0.25}] 5.3 [expr {$track(VIN) + 0.25}]
rect metal2 -6.6 [expr {$track(PGA) - 0.25}] $east [expr {$track(PGA) + 0.25}]
rect metal3 [expr {$x2 + 0.445}] $south [expr {$x2 + 0.845}] -0.4
rect metal3 [expr {$x3 + 0.445}] $south [expr {$x3 + 0.845}] -0.4
rect metal3 [expr {$x3 - 0.845}] 0.6 [expr {$x3 - 0.445}] $north
rect metal2 11.8 2.0 12.2 $north

pin OAS metal2 $west 2.48 [expr {$west + 0.4}] 2.98 1
pin VIN metal2 $west [expr {$track(VIN) - 0.25}] [expr {$west + 0.4}] [expr {$track(VIN) + 0.25}] 2
pin PGA metal2 [expr {$east - 0.4}] [expr {$track(PGA) - 0.25}] $east [expr {$track(PGA) + 0.25}] 3
pin IFS metal3 [expr {$x2 + 0.445}] $south [expr {$x2 + 0.845}] [expr {$south + 0.4}] 4
pin IBL metal3 [expr {$x3 + 0.445}] $south [expr {$x3 + 0.845}] [expr {$south + 0.4}] 5
pin VOUT metal3 [expr {$x3 - 0.845}] [expr {$north - 0.4}] [expr {$x3 - 0.445}] $north 6
pin ACT metal2 11.8 [expr {$north - 0.4}] 12.2 $north 7
pin VSS metal1 -7.85 -1.0 -7.4 -0.2 8
write_checked $output
