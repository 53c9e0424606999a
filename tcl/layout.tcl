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

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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

# Magic's DRC of the whole cell, with the first boxes of each rule that fails, then the GDS
proc write_checked {output} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drc errors: $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes]"
            foreach b [lrange $boxes 0 3] {puts "    [lmap v $b {expr {$v / 200.0}}]"}
        }
    }
    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}
