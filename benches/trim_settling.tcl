source [file join [file dirname [file normalize [info script]]] trim.tcl]

# The one-code steps go between codes 16 and 17, which differ in bit 0
# alone, so no other segment switches with them. The largest changes run
# for about 105 ms, nearly all of it a ramp with the standby loop cut off
# or an output long settled, so they take steps of up to 100 us, one to
# two of the loop's time constants. The time constant itself is read from
# steps of 5 us.
namespace eval settling {
    variable edge 1e-3
    variable lower_code 16
    variable largest_change 31
    variable still_current 8e-9
    variable capacitor 4.7e-6
    variable rise_length 1e-3
    variable rise_largest_step 5e-6
    variable fall_length 5e-3
    variable fall_largest_step 20e-6
    variable change_largest_step 100e-6
}

proc settling::edge_commands {from to} {
    variable edge
    set commands {}
    foreach before [trim::levels $from] after [trim::levels $to] bit {0 1 2 3 4} {
        lappend commands [format "alter @vtrim%d\[pwl\] = \[ 0 %g %g %g %g %g \]" \
            $bit $before $edge $before [expr {$edge + 10e-9}] $after]
    }
    return $commands
}

# The transient starts from its own operating point, which must be the one
# checked at the first code and must hold still until the edge.
proc settling::transient {point from to start length largest measures} {
    variable edge
    variable still_current
    variable capacitor
    set commands [concat [edge_commands $from $to] [list \
        "destroy all" \
        [format "tran %g %g 0 %g" [expr {$largest / 10}] [expr {$edge + $length}] $largest] \
        "meas tran first_found find v(vout) at=[expr {$edge / 10}]" \
        "meas tran last_found find v(vout) at=[expr {$edge * 0.9}]" \
        "let still_first = first_found" \
        "let still_last = last_found"] \
        $measures [list "print still_first still_last"]]
    set text [session::ask $bench::channel $commands]

    if {[session::from_transient $text]} {
        error "the transient from code $from did not start from a converged operating point"
    }
    if {abs([session::temperature $text] - [dict get $point temp]) > 1e-6} {
        error "the transient from code $from ran at the wrong temperature"
    }
    set first [trim::value $text still_first]
    set last [trim::value $text still_last]
    if {abs($first - $start) > 1e-5} {
        error [format "the transient from code %d started at %.6f V, not at its operating point of %.6f V" \
            $from $first $start]
    }
    set current [expr {$capacitor * ($last - $first) / ($edge * 0.8)}]
    if {abs($current) > $still_current} {
        error [format "the output moves before the edge at code %d, its capacitor carries %.2f nA" \
            $from [expr {$current * 1e9}]]
    }
    return $text
}

proc settling::time_constant {point low high} {
    variable edge
    variable rise_length
    variable rise_largest_step
    variable lower_code
    set level [expr {$low + (1 - exp(-1)) * ($high - $low)}]
    set text [transient $point $lower_code [expr {$lower_code + 1}] $low $rise_length $rise_largest_step [list \
        "meas tran rise_found when v(vout)=$level rise=1 from=$edge" \
        "let rise_crossing = rise_found" \
        "print rise_crossing"]]
    return [expr {[trim::value $text rise_crossing] - $edge}]
}

# the mean slope over the middle half of the fall
proc settling::falling_slew {point low high} {
    variable edge
    variable fall_length
    variable fall_largest_step
    variable lower_code
    set step [expr {$high - $low}]
    set upper [expr {$high - $step / 4}]
    set lower [expr {$high - 3 * $step / 4}]
    set text [transient $point [expr {$lower_code + 1}] $lower_code $high $fall_length $fall_largest_step [list \
        "meas tran upper_found when v(vout)=$upper fall=1 from=$edge" \
        "meas tran lower_found when v(vout)=$lower fall=1 from=$edge" \
        "let upper_crossing = upper_found" \
        "let lower_crossing = lower_found" \
        "print upper_crossing lower_crossing"]]
    set time [expr {[trim::value $text lower_crossing] - [trim::value $text upper_crossing]}]
    if {$time <= 0} {
        error "the one-code fall crossed its levels out of order"
    }
    return [expr {($upper - $lower) / $time}]
}

proc settling::error_after {point from to settled wait} {
    variable edge
    variable change_largest_step
    set text [transient $point $from $to [dict get $settled $from] \
        [expr {$wait + 10 * $change_largest_step}] $change_largest_step [list \
        "meas tran waited_found find v(vout) at=[expr {$edge + $wait}]" \
        "let waited = waited_found" \
        "print waited"]]
    return [expr {[trim::value $text waited] - [dict get $settled $to]}]
}

proc settling::worst_error {errors} {
    if {[dict size $errors] == 0} {
        error "no settling errors to take a worst from"
    }
    set worst 0.0
    foreach error [dict values $errors] {
        set worst [expr {max($worst, abs([trim::number $error]))}]
    }
    return $worst
}

proc settling::run {} {
    variable lower_code
    variable largest_change
    set vdd [trim::number [bench::setting SIGNOFF_VDD]]
    set temp [trim::number [bench::setting SIGNOFF_TEMP]]
    set point [dict create active 0 vin $vdd temp $temp load $bench::trim_load code $lower_code]
    bench::begin
    session::ask $bench::channel {"option noinit" "save vout vin xdut.act xdut.xbias.vr"}

    # settled outputs
    set upper_code [expr {$lower_code + 1}]
    set settled [dict create]
    foreach code [list $lower_code $upper_code 0 $largest_change] {
        dict set settled $code [bench::measure [dict replace $point code $code]]
    }
    foreach {low high} [list $lower_code $upper_code 0 $largest_change] {
        if {[dict get $settled $high] <= [dict get $settled $low]} {
            error "code $high does not raise the output above code $low"
        }
    }

    # loop response at the trim load
    set low [dict get $settled $lower_code]
    set high [dict get $settled $upper_code]
    set tau [time_constant $point $low $high]
    set slew [falling_slew $point $low $high]
    set step [trim::step $low]
    puts [format "one-code step from %d to %d: %.4f mV, time constant %.2f us, falling slew %.4f mV/ms" \
        $lower_code $upper_code [expr {($high - $low) * 1e3}] [expr {$tau * 1e6}] $slew]
    puts [format "trim step at code %d: %.4f mV" $lower_code [expr {$step * 1e3}]]

    set wait [trim::settling_wait $largest_change $tau $slew $step]

    # the largest change both ways
    set errors [dict create]
    dict set errors rise [error_after $point 0 $largest_change $settled $wait]
    dict set errors fall [error_after $point $largest_change 0 $settled $wait]
    session::finish $bench::channel
    set bench::channel {}

    puts [format "code 0 to %d: %.4f mV from the settled %.6f V at the end of the wait" \
        $largest_change [expr {[dict get $errors rise] * 1e3}] [dict get $settled $largest_change]]
    puts [format "code %d to 0: %.4f mV from the settled %.6f V at the end of the wait" \
        $largest_change [expr {[dict get $errors fall] * 1e3}] [dict get $settled 0]]
    set change [expr {[dict get $settled $largest_change] - [dict get $settled 0]}]
    puts [format "code %d to 0 moves %.4f mV, which the falling slew covers in %.4f ms" \
        $largest_change [expr {$change * 1e3}] [expr {$change / $slew * 1e3}]]
    puts [format "wait_ms = %.4f" [expr {$wait * 1e3}]]
    puts [format "settle_error_mv = %.4f" [expr {[worst_error $errors] * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main settling::run
}
