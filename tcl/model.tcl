namespace eval model {
    variable reference_temperature 27.0
}

proc model::number {value} {
    return [trim::number $value]
}

proc model::thermal_voltage {temp} {
    return [expr {1.380649e-23 * ([number $temp] + 273.15) / 1.602176634e-19}]
}

# Coefficients a, b, c of a + b dt + c dt^2 through three points, with dt
# the distance from the reference temperature.
proc model::polynomial {temps values} {
    variable reference_temperature
    if {[llength $temps] != 3 || [llength $values] != 3} {
        error "a polynomial needs exactly three temperatures and three values"
    }
    set x {}
    foreach temp $temps {
        lappend x [expr {[number $temp] - $reference_temperature}]
    }
    set y {}
    foreach value $values {
        lappend y [number $value]
    }
    lassign $x x1 x2 x3
    lassign $y y1 y2 y3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} {
        error "the temperatures of a polynomial must differ: $temps"
    }
    set c [expr {(($y3 - $y1) / ($x3 - $x1) - ($y2 - $y1) / ($x2 - $x1)) / ($x3 - $x2)}]
    set b [expr {($y2 - $y1) / ($x2 - $x1) - $c * ($x1 + $x2)}]
    set a [expr {$y1 - $b * $x1 - $c * $x1 * $x1}]
    return [list $a $b $c]
}

# the same, as a value at the reference and relative coefficients
proc model::relative {temps values} {
    lassign [polynomial $temps $values] a b c
    if {$a == 0} {
        error "no relative coefficients about a value of zero"
    }
    return [list $a [expr {$b / $a}] [expr {$c / $a}]]
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

proc model::sigma {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# The inverse of the forward branch of the pass law, ln(exp(x) - 1) with
# x = sqrt(I / Is), written so that it neither overflows nor cancels.
proc model::inversion {current specific_current} {
    set x [expr {sqrt($current / $specific_current)}]
    return [expr {$x + log(1.0 - exp(-$x))}]
}

# least squares line of voltage against inversion, at one specific current
proc model::pass_line {points specific_current} {
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point current voltage
        set q [inversion $current $specific_current]
        set sx [expr {$sx + $q}]
        set sy [expr {$sy + $voltage}]
        set sxx [expr {$sxx + $q * $q}]
        set sxy [expr {$sxy + $q * $voltage}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    set residual 0.0
    foreach point $points {
        lassign $point current voltage
        set q [inversion $current $specific_current]
        set residual [expr {$residual + ($voltage - $intercept - $slope * $q) ** 2}]
    }
    return [list $intercept $slope $residual]
}

# Fits I = Is ln^2(1 + exp((Vsg - Vt) / (2 n Ut))) to points {current
# voltage}, searching the specific current on a logarithmic grid and then
# by golden section about the best grid point.
proc model::fit_pass {points temp} {
    if {[llength $points] < 4} {
        error "the pass law needs at least four points"
    }
    foreach point $points {
        lassign $point current voltage
        if {[number $current] <= 0} {
            error "a pass current must be positive: $current"
        }
        number $voltage
    }
    set best {}
    for {set exponent -11.0} {$exponent <= -2.0} {set exponent [expr {$exponent + 0.1}]} {
        set residual [lindex [pass_line $points [expr {10 ** $exponent}]] 2]
        if {$best eq {} || $residual < [lindex $best 1]} {
            set best [list $exponent $residual]
        }
    }
    set low [expr {[lindex $best 0] - 0.1}]
    set high [expr {[lindex $best 0] + 0.1}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < 60} {incr i} {
        set first [expr {$high - $ratio * ($high - $low)}]
        set second [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [pass_line $points [expr {10 ** $first}]] 2] < [lindex [pass_line $points [expr {10 ** $second}]] 2]} {
            set high $second
        } else {
            set low $first
        }
    }
    set specific_current [expr {10 ** (($low + $high) / 2)}]
    lassign [pass_line $points $specific_current] threshold slope residual
    set factor [expr {$slope / (2 * [thermal_voltage $temp])}]
    if {$factor <= 0} {
        error "the pass current does not rise with its gate voltage"
    }
    return [dict create specific_current $specific_current threshold $threshold \
        slope $factor rms [expr {sqrt($residual / [llength $points])}]]
}

proc model::pass_current {fit voltage temp} {
    dict with fit {}
    set x [expr {($voltage - $threshold) / (2 * $slope * [thermal_voltage $temp])}]
    set branch [expr {$x > 30 ? $x : log(1 + exp($x))}]
    return [expr {$specific_current * $branch * $branch}]
}

# Channel-length modulation from the gate voltages that give one current
# at two drain voltages.
proc model::lambda {fit temp low_drain low_voltage high_drain high_voltage} {
    set low [pass_current $fit $low_voltage $temp]
    set high [pass_current $fit $high_voltage $temp]
    set denominator [expr {$high * $high_drain - $low * $low_drain}]
    if {$denominator == 0} {
        error "no channel-length modulation can be taken from equal points"
    }
    return [expr {($low - $high) / $denominator}]
}

# a closed switch from its leg and its open segment
proc model::switch_resistance {segment leg} {
    set segment [number $segment]
    set leg [number $leg]
    if {$leg <= 0 || $leg >= $segment} {
        error "a closed leg of $leg ohm does not lie below its segment of $segment ohm"
    }
    return [expr {$segment * $leg / ($segment - $leg)}]
}

# normal draws from Tcl's own seeded generator, by Box and Muller
proc model::normal_draws {count seed} {
    if {![string is integer -strict $seed] || $seed <= 0} {
        error "a seed must be a positive integer: \"$seed\""
    }
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend draws [expr {$radius * cos(2 * acos(-1) * $v)}]
        if {[llength $draws] < $count} {
            lappend draws [expr {$radius * sin(2 * acos(-1) * $v)}]
        }
    }
    return $draws
}

# share of errors within the window, in percent
proc model::yield_percent {errors window} {
    if {[llength $errors] == 0} {
        error "no samples to take a yield from"
    }
    set inside 0
    foreach value $errors {
        if {abs([number $value]) <= $window} {
            incr inside
        }
    }
    return [expr {100.0 * $inside / [llength $errors]}]
}
