set output build/layout/tnr_follower.gds
if {[info exists ::env(LAYOUT_GDS)]} {set output $::env(LAYOUT_GDS)}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal around each cut, widened sideways where the rules ask for more on one side
proc via {types x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    set pads {via1 {metal1 0.06 0 metal2 0.06 0} via2 {metal2 0.09 0 metal3 0.05 0.05}}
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
    magic::gencell sky130::sky130_fd_pr__${kind} unit_$kind {*}$args guard 0 topc 1 botc 0
    set cell [instance list celldef unit_$kind]
    select cell unit_$kind
    delete
    return $cell
}

proc place {cell name orientation x y} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# tap ring of width 0.45 um around the box x1 y1 x2 y2, metal1 on top
proc ring {x1 y1 x2 y2 diffusion contact} {
    set w 0.45
    set c 0.14
    foreach {a b c2 d} [list \
            [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1 \
            [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}] \
            [expr {$x1 - $w}] $y1 $x1 $y2 \
            $x2 $y1 [expr {$x2 + $w}] $y2] {
        foreach layer [list $diffusion locali metal1] {rect $layer $a $b $c2 $d}
    }
    foreach {a b c2 d} [list \
            [expr {$x1 - $w + $c}] [expr {$y1 - $w + $c}] [expr {$x2 + $w - $c}] [expr {$y1 - $c}] \
            [expr {$x1 - $w + $c}] [expr {$y2 + $c}] [expr {$x2 + $w - $c}] [expr {$y2 + $w - $c}] \
            [expr {$x1 - $w + $c}] [expr {$y1 - $w + $c}] [expr {$x1 - $c}] [expr {$y2 + $w - $c}] \
            [expr {$x2 + $c}] [expr {$y1 - $w + $c}] [expr {$x2 + $w - $c}] [expr {$y2 + $w - $c}]] {
        rect $contact $a $b $c2 $d
        rect viali $a $b $c2 $d
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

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
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes]"}
}
file mkdir [file dirname $output]
gds write $output
quit -noprompt
