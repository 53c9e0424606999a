package require tcltest

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl trim.tcl]
source [file join $project tcl model.tcl]
source [file join $project benches model.tcl]

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# pass law points from known parameters
proc pass_points {specific_current threshold slope temp} {
    set fit [dict create specific_current $specific_current threshold $threshold slope $slope]
    set points {}
    foreach voltage {0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3} {
        lappend points [list [model::pass_current $fit $voltage $temp] $voltage]
    }
    return $points
}

# temperature polynomials

tcltest::test polynomial-1 {three points of a known quadratic give its coefficients} -body {
    lassign [model::polynomial {0 27 70} [list \
        [expr {2.0 + 0.01 * -27 + 1e-4 * 729}] 2.0 [expr {2.0 + 0.01 * 43 + 1e-4 * 1849}]]] a b c
    list [close_to $a 2.0 1e-12] [close_to $b 0.01 1e-12] [close_to $c 1e-4 1e-14]
} -result {1 1 1}

tcltest::test polynomial-2 {the points may come in any order} -body {
    set first [model::polynomial {0 27 70} {1.0 2.0 4.0}]
    set second [model::polynomial {70 0 27} {4.0 1.0 2.0}]
    expr {abs([lindex $first 0] - [lindex $second 0]) < 1e-12
        && abs([lindex $first 1] - [lindex $second 1]) < 1e-12
        && abs([lindex $first 2] - [lindex $second 2]) < 1e-14}
} -result 1

tcltest::test polynomial-3 {a straight line has no square term} -body {
    lassign [model::polynomial {0 27 70} {-0.27 0.0 0.43}] a b c
    list [close_to $a 0 1e-12] [close_to $b 0.01 1e-12] [close_to $c 0 1e-15]
} -result {1 1 1}

tcltest::test polynomial-4 {two equal temperatures fail} -body {
    model::polynomial {0 27 27} {1 2 3}
} -returnCodes error -result {the temperatures of a polynomial must differ: 0 27 27}

tcltest::test polynomial-5 {a garbled value fails} -body {
    model::polynomial {0 27 70} {1 2mV 3}
} -returnCodes error -result {not a finite number: "2mV"}

tcltest::test polynomial-6 {two points are not enough} -body {
    model::polynomial {0 27} {1 2}
} -returnCodes error -result {a polynomial needs exactly three temperatures and three values}

tcltest::test relative-1 {relative coefficients divide by the value at the reference} -body {
    lassign [model::relative {0 27 70} [list \
        [expr {5.0 * (1 - 0.002 * 27)}] 5.0 [expr {5.0 * (1 + 0.002 * 43)}]]] a b c
    list [close_to $a 5.0 1e-12] [close_to $b 0.002 1e-12] [close_to $c 0 1e-15]
} -result {1 1 1}

# statistics

tcltest::test sigma-1 {the spread of a known set} -body {
    close_to [model::sigma {1 2 3 4 5}] [expr {sqrt(2.5)}] 1e-12
} -result 1

tcltest::test sigma-2 {one value has no spread} -body {
    model::sigma {1.0}
} -returnCodes error -result {a spread needs at least two values}

tcltest::test mean-1 {an empty set has no mean} -body {
    model::mean {}
} -returnCodes error -result {no values to average}

# pass law

tcltest::test pass-1 {the fit gives back the law that made its points} -body {
    set fit [model::fit_pass [pass_points 3e-6 1.0 1.5 27] 27]
    list [close_to [dict get $fit specific_current] 3e-6 3e-8] \
        [close_to [dict get $fit threshold] 1.0 1e-3] \
        [close_to [dict get $fit slope] 1.5 5e-3]
} -result {1 1 1}

tcltest::test pass-2 {the fit follows the temperature that it is given} -body {
    set fit [model::fit_pass [pass_points 2e-6 0.9 1.3 70] 70]
    list [close_to [dict get $fit threshold] 0.9 1e-3] [close_to [dict get $fit slope] 1.3 5e-3]
} -result {1 1}

tcltest::test pass-3 {points in another order give the same fit} -body {
    set points [pass_points 3e-6 1.0 1.5 27]
    set forward [model::fit_pass $points 27]
    set backward [model::fit_pass [lreverse $points] 27]
    close_to [dict get $forward threshold] [dict get $backward threshold] 1e-9
} -result 1

tcltest::test pass-4 {a negative current fails} -body {
    model::fit_pass {{1e-7 0.6} {1e-6 0.7} {-1e-5 0.8} {5e-5 0.9}} 27
} -returnCodes error -result {a pass current must be positive: -1e-5}

tcltest::test pass-5 {three points are not enough} -body {
    model::fit_pass {{1e-7 0.6} {1e-6 0.7} {1e-5 0.8}} 27
} -returnCodes error -result {the pass law needs at least four points}

tcltest::test pass-6 {a current that falls with its gate voltage fails} -body {
    model::fit_pass {{5e-5 0.6} {1e-5 0.7} {1e-6 0.8} {1e-7 0.9}} 27
} -returnCodes error -result {the pass current does not rise with its gate voltage}

# gate voltages that give 5 uA at 0.4 V and at 2.2 V of drain, for a
# modulation of 0.1 per volt
proc lambda_voltages {fit} {
    set voltages {}
    foreach drain {0.4 2.2} {
        set target [expr {5e-6 / (1 + 0.1 * $drain)}]
        set low 0.5
        set high 1.5
        for {set i 0} {$i < 80} {incr i} {
            set middle [expr {($low + $high) / 2}]
            if {[model::pass_current $fit $middle 27] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend voltages $middle
    }
    return $voltages
}

tcltest::test lambda-1 {the modulation that made two points is found} -body {
    set fit [dict create specific_current 3e-6 threshold 1.0 slope 1.5]
    lassign [lambda_voltages $fit] low high
    close_to [model::lambda $fit 27 0.4 $low 2.2 $high] 0.1 1e-6
} -result 1

tcltest::test lambda-2 {the drain voltages given the other way round give a negative modulation} -body {
    set fit [dict create specific_current 3e-6 threshold 1.0 slope 1.5]
    lassign [lambda_voltages $fit] low high
    expr {[model::lambda $fit 27 2.2 $low 0.4 $high] < 0}
} -result 1

# divider

tcltest::test switch-1 {a closed leg of 200 ohm on a 20 kohm segment} -body {
    close_to [model::switch_resistance 20000 200] [expr {20000.0 * 200 / 19800}] 1e-9
} -result 1

tcltest::test switch-2 {a leg above its segment fails} -body {
    model::switch_resistance 200 20000
} -returnCodes error -result {a closed leg of 20000.0 ohm does not lie below its segment of 200.0 ohm}

tcltest::test switch-3 {a garbled leg fails} -body {
    model::switch_resistance 20000 {}
} -returnCodes error -result {not a finite number: ""}

# draws and yield

tcltest::test draws-1 {a fixed seed gives the same draws twice} -body {
    expr {[model::normal_draws 5 7] eq [model::normal_draws 5 7]}
} -result 1

tcltest::test draws-2 {ten thousand draws have unit spread about zero} -body {
    set draws [model::normal_draws 10000 1]
    list [llength $draws] [close_to [model::mean $draws] 0 0.03] [close_to [model::sigma $draws] 1 0.03]
} -result {10000 1 1}

tcltest::test draws-3 {an odd count is kept} -body {
    llength [model::normal_draws 7 3]
} -result 7

tcltest::test draws-4 {a seed must be a positive integer} -body {
    model::normal_draws 5 1.5
} -returnCodes error -result {a seed must be a positive integer: "1.5"}

tcltest::test yield-1 {errors of either sign count against the window} -body {
    model::yield_percent {0.001 -0.011 0.009 0.012} 0.010
} -result 50.0

tcltest::test yield-2 {an error on the window is inside} -body {
    model::yield_percent {0.010 -0.010} 0.010
} -result 100.0

tcltest::test yield-3 {no samples fail} -body {
    model::yield_percent {} 0.010
} -returnCodes error -result {no samples to take a yield from}

tcltest::test yield-4 {a garbled error fails} -body {
    model::yield_percent {0.001 nan} 0.010
} -returnCodes error -result {not a finite number: "nan"}

# bench parsing

tcltest::test values-1 {every printed value is read} -body {
    model::values "ngspice 4 -> print v(out_1) v(out_2)\nv(out_1) = 1.8001e+00\nv(out_2) = 1.7990e+00\n"
} -result {v(out_1) 1.8001e+00 v(out_2) 1.7990e+00}

tcltest::test values-2 {a name printed twice fails} -body {
    model::values "v(out_1) = 1.8\nv(out_1) = 1.7\n"
} -returnCodes error -result {v(out_1) is printed twice}

tcltest::test tag-1 {a value becomes a name part} -body {
    list [model::tag 2.2] [model::tag 0.1e-6]
} -result {2p2 0p1em6}

tcltest::test trim-1 {every bit of a code gets its level} -body {
    model::trim_alters _3 5
} -result {{alter vtrim0_3 dc = 1.8} {alter vtrim1_3 dc = 0.0} {alter vtrim2_3 dc = 1.8} {alter vtrim3_3 dc = 0.0} {alter vtrim4_3 dc = 0.0}}

tcltest::test header-1 {the mismatch switch is turned on in a copy of the header} -setup {
    set model::folder [tcltest::makeDirectory model_header]
    set model::header [tcltest::makeFile ".param MC_MM_SWITCH=0\n.option seed=1" header.spice $model::folder]
} -body {
    set handle [open [model::mismatch_header]]
    set text [read $handle]
    close $handle
    string trim $text
} -result ".param MC_MM_SWITCH=1\n.option seed=1"

tcltest::test header-2 {a header with no mismatch switch fails} -setup {
    set model::folder [tcltest::makeDirectory model_header]
    set model::header [tcltest::makeFile ".option seed=1" header.spice $model::folder]
} -body {
    model::mismatch_header
} -returnCodes error -result {the header has 0 mismatch switches set to 0, not one}
