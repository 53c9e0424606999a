namespace eval trim {
    variable target 1.8
    variable nominal_step 3.75e-3
    variable middle_code 16
    variable last_code 31
    variable high_level 1.8
}

# strict numbers
proc trim::number {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        error "not a finite number: \"$text\""
    }
    if {[catch {expr {double($text)}} value] || abs($value) > 1.7976931348623157e308} {
        error "not a finite number: \"$text\""
    }
    return $value
}

# A name printed twice in one response is ambiguous, so it fails like a
# missing one.
proc trim::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> key field] && $key eq $name} {
            lappend found $field
        }
    }
    switch [llength $found] {
        0 {error "no value of $name"}
        1 {return [number [lindex $found 0]]}
        default {error "$name is printed [llength $found] times"}
    }
}

proc trim::code {value} {
    variable last_code
    if {![string is integer -strict $value] || $value < 0 || $value > $last_code} {
        error "not a trim code: \"$value\""
    }
    return [expr {int($value)}]
}

proc trim::positive {text name} {
    set value [number $text]
    if {$value <= 0} {
        error "$name must be above zero: $text"
    }
    return $value
}

proc trim::clamp {value} {
    variable last_code
    if {![string is integer -strict $value]} {
        error "not an integer: \"$value\""
    }
    return [expr {min(max(int($value), 0), $last_code)}]
}

# The step scales with the output itself, since an offset at FB is
# multiplied by the same divider ratio as VREF.
proc trim::step {reading} {
    variable nominal_step
    variable target
    set reading [number $reading]
    if {$reading <= 0} {
        error "no output to take a step from: $reading V"
    }
    return [expr {$nominal_step * $reading / $target}]
}

proc trim::predict {reading} {
    variable target
    variable middle_code
    set codes [expr {($target - $reading) / [step $reading]}]
    return [clamp [expr {$middle_code + round($codes)}]]
}

# the neighbour on the side of the residual
proc trim::neighbour {code reading} {
    variable target
    set code [trim::code $code]
    set reading [number $reading]
    if {$reading > $target} {
        return [clamp [expr {$code - 1}]]
    }
    if {$reading < $target} {
        return [clamp [expr {$code + 1}]]
    }
    return $code
}

proc trim::error_of {reading} {
    variable target
    return [expr {abs([number $reading] - $target)}]
}

# The first candidate wins a tie, so the predicted code is kept.
proc trim::closer {first second} {
    lassign $first first_code first_reading
    lassign $second second_code second_reading
    if {[error_of $second_reading] < [error_of $first_reading]} {
        return [list [code $second_code] [number $second_reading]]
    }
    return [list [code $first_code] [number $first_reading]]
}

proc trim::worst_error {readings} {
    if {[llength $readings] == 0} {
        error "no readings to take a worst from"
    }
    set worst 0.0
    foreach reading $readings {
        set worst [expr {max($worst, [error_of $reading])}]
    }
    return $worst
}

# A tester takes the time constant as the time that a one-code rise takes
# to cover 63 percent of its step, and the falling slew from a one-code
# fall, both with the load applied. The output only sources current, so a
# fall is pulled down by the load and the divider alone. It ramps at the
# falling slew over the whole change, and the loop then settles the lag
# that it keeps behind a ramp, the slew times its time constant, to within
# half a step. A rise is driven by the pass device and settles as the loop
# does, in tau ln(change / tolerance), which is never longer, so the wait
# covers a change of that size in either direction.
proc trim::settling_wait {codes time_constant falling_slew step} {
    variable last_code
    if {![regexp {^[1-9][0-9]?$} $codes] || $codes > $last_code} {
        error "not a code change: \"$codes\""
    }
    set tau [positive $time_constant "the time constant"]
    set slew [positive $falling_slew "the falling slew"]
    set step [positive $step "the step"]

    set change [expr {$codes * $step}]
    set tolerance [expr {$step / 2}]
    set lag [expr {$slew * $tau}]
    return [expr {$change / $slew + $tau * log(max(1.0, $lag / $tolerance))}]
}

proc trim::levels {code} {
    variable high_level
    set code [trim::code $code]
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend levels [expr {(($code >> $bit) & 1) ? $high_level : 0.0}]
    }
    return $levels
}

# The measure command takes a code and returns the output in volts.
proc trim::search {measure} {
    variable middle_code
    set readings [dict create]
    set untrimmed [number [{*}$measure $middle_code]]
    dict set readings $middle_code $untrimmed

    set predicted [predict $untrimmed]
    if {![dict exists $readings $predicted]} {
        dict set readings $predicted [number [{*}$measure $predicted]]
    }
    set reading [dict get $readings $predicted]

    set other [neighbour $predicted $reading]
    set best [list $predicted $reading]
    if {$other != $predicted} {
        if {![dict exists $readings $other]} {
            dict set readings $other [number [{*}$measure $other]]
        }
        set best [closer $best [list $other [dict get $readings $other]]]
    }

    return [dict create \
        untrimmed $untrimmed \
        predicted $predicted \
        neighbour $other \
        code [lindex $best 0] \
        reading [lindex $best 1] \
        readings $readings]
}
