package require tcltest

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
source [file join $project tcl trim.tcl]
source [file join $project benches trim.tcl]
source [file join $project benches trim_settling.tcl]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# divider model in units of one segment unit, with every closed switch
# left in parallel with its segment
proc model_top {code switch} {
    set top 144.0
    for {set bit 0} {$bit < 5} {incr bit} {
        set segment [expr {double(1 << $bit)}]
        if {($code >> $bit) & 1} {
            set top [expr {$top + $segment}]
        } elseif {$switch > 0} {
            set top [expr {$top + $segment * $switch / ($segment + $switch)}]
        }
    }
    return $top
}

proc model_output {feedback switch code} {
    return [expr {$feedback * (1.0 + [model_top $code $switch] / 320.0)}]
}

proc model_measure {feedback switch code} {
    lappend ::measured $code
    return [model_output $feedback $switch $code]
}

# feedback level that puts code 16 at the given output
proc model_feedback {output switch} {
    return [expr {$output / (1.0 + [model_top 16 $switch] / 320.0)}]
}

proc model_search {output switch} {
    set ::measured {}
    set feedback [model_feedback $output $switch]
    return [trim::search [list model_measure $feedback $switch]]
}

# numbers

tcltest::test number-1 {a printed value is read exactly} -body {
    trim::number 1.8227664162e+00
} -result 1.8227664162

tcltest::test number-2 {negative values and integers are numbers} -body {
    list [trim::number -4.54031e-05] [trim::number 12]
} -result {-4.54031e-5 12.0}

foreach {index text} {3 nan 4 -nan 5 inf 6 -Inf 7 1.8x 8 {} 9 1e999 10 0x1A 11 {1.8 V}} {
    tcltest::test number-$index "\"$text\" is not a finite number" -body {
        trim::number $text
    } -returnCodes error -match glob -result {not a finite number*}
}

# printed values

tcltest::test value-1 {each value of a response is found by its name} -body {
    set text [case_text op_response.txt]
    list [trim::value $text vout_now] [trim::value $text vin_now] \
        [trim::value $text act_now] [trim::value $text reference_now]
} -result {1.8227664162 2.9999989404 0.0 100.0}

tcltest::test value-2 {a missing value fails} -body {
    trim::value [case_text missing_response.txt] vout_now
} -returnCodes error -result {no value of vout_now}

tcltest::test value-3 {a garbled value fails} -body {
    trim::value [case_text garbled_response.txt] vout_now
} -returnCodes error -match glob -result {not a finite number*}

tcltest::test value-4 {a value that is not finite fails} -body {
    trim::value [case_text nan_response.txt] vout_now
} -returnCodes error -match glob -result {not a finite number*}

tcltest::test value-5 {a value printed twice fails} -body {
    trim::value "vout_now = 1.80\nvout_now = 1.81\n" vout_now
} -returnCodes error -result {vout_now is printed 2 times}

tcltest::test value-6 {command echoes are not values} -body {
    trim::value "ngspice 5 -> option temp=70\n" temp
} -returnCodes error -result {no value of temp}

# step and prediction

tcltest::test step-1 {the nominal step at 1.8 V} -body {
    near [trim::step 1.8] 3.75e-3 1e-15
} -result 1

tcltest::test step-2 {the step scales with the reading} -body {
    near [trim::step 1.836] 3.825e-3 1e-15
} -result 1

tcltest::test step-3 {no step from a dead output} -body {
    trim::step 0
} -returnCodes error -match glob -result {no output*}

foreach {index reading expected} {
    1 1.8 16
    2 1.830 8
    3 1.770 24
    4 1.7982 16
    5 1.7980 17
    6 1.8018 16
    7 1.8020 15
    8 1.9 0
    9 1.70 31
} {
    tcltest::test predict-$index "code picked from a reading of $reading V" -body {
        trim::predict $reading
    } -result $expected
}

# neighbour, clamp and closer

foreach {index code reading expected} {
    1 16 1.801 15
    2 16 1.799 17
    3 0 1.801 0
    4 0 1.799 1
    5 31 1.799 31
    6 31 1.801 30
    7 10 1.8 10
} {
    tcltest::test neighbour-$index "neighbour of code $code at $reading V" -body {
        trim::neighbour $code $reading
    } -result $expected
}

tcltest::test neighbour-8 {a code outside the range fails} -body {
    trim::neighbour 32 1.8
} -returnCodes error -result {not a trim code: "32"}

tcltest::test clamp-1 {codes are clamped to the range} -body {
    list [trim::clamp -3] [trim::clamp 40] [trim::clamp 7] [trim::clamp 0] [trim::clamp 31]
} -result {0 31 7 0 31}

tcltest::test clamp-2 {a fraction is not a code} -body {
    trim::clamp 7.5
} -returnCodes error -result {not an integer: "7.5"}

tcltest::test closer-1 {the closer reading wins when it comes second} -body {
    trim::closer {15 1.7961} {16 1.8022}
} -result {16 1.8022}

tcltest::test closer-2 {the closer reading wins when it comes first} -body {
    trim::closer {16 1.8022} {15 1.7961}
} -result {16 1.8022}

tcltest::test closer-3 {a tie keeps the first} -body {
    list [trim::closer {15 1.799} {16 1.799}] [trim::closer {16 1.799} {15 1.799}]
} -result {{15 1.799} {16 1.799}}

# worst

tcltest::test worst-1 {the worst is above the target, given last} -body {
    near [trim::worst_error {1.7950 1.8001 1.8080}] 8.0e-3 1e-12
} -result 1

tcltest::test worst-2 {the worst is above the target, given first} -body {
    near [trim::worst_error {1.8080 1.8001 1.7950}] 8.0e-3 1e-12
} -result 1

tcltest::test worst-3 {the worst is below the target, given last} -body {
    near [trim::worst_error {1.8050 1.7990 1.7920}] 8.0e-3 1e-12
} -result 1

tcltest::test worst-4 {the worst is below the target, given first} -body {
    near [trim::worst_error {1.7920 1.7990 1.8050}] 8.0e-3 1e-12
} -result 1

tcltest::test worst-5 {no readings fail} -body {
    trim::worst_error {}
} -returnCodes error -result {no readings to take a worst from}

tcltest::test worst-6 {a garbled reading fails} -body {
    trim::worst_error {1.801 oops 1.799}
} -returnCodes error -match glob -result {not a finite number*}

# settling wait

tcltest::test settling-1 {a fall of 31 codes ramps 116.25 mV at 1.1 V/s} -body {
    near [trim::settling_wait 31 40e-6 1.1 3.75e-3] 0.10568181818181818 1e-12
} -result 1

tcltest::test settling-2 {one code takes a 31st of the largest change} -body {
    near [trim::settling_wait 1 40e-6 1.1 3.75e-3] 3.409090909090909e-3 1e-15
} -result 1

tcltest::test settling-3 {a slow loop adds the settling of its 15 mV lag to within 1.5 mV} -body {
    near [trim::settling_wait 31 10e-3 1.5 3e-3] [expr {0.062 + 10e-3 * log(10)}] 1e-12
} -result 1

tcltest::test settling-4 {a lag under half a step adds nothing, so a faster loop waits as long} -body {
    expr {[trim::settling_wait 31 1e-6 1.1 3.75e-3] == [trim::settling_wait 31 40e-6 1.1 3.75e-3]}
} -result 1

foreach {index arguments} {
    5 {0 40e-6 1.1 3.75e-3}
    6 {32 40e-6 1.1 3.75e-3}
    7 {-31 40e-6 1.1 3.75e-3}
    8 {31.0 40e-6 1.1 3.75e-3}
    9 {031 40e-6 1.1 3.75e-3}
    10 {{} 40e-6 1.1 3.75e-3}
    11 {31 0 1.1 3.75e-3}
    12 {31 -40e-6 1.1 3.75e-3}
    13 {31 nan 1.1 3.75e-3}
    14 {31 {40 us} 1.1 3.75e-3}
    15 {31 40e-6 -1.1 3.75e-3}
    16 {31 40e-6 0 3.75e-3}
    17 {31 40e-6 {} 3.75e-3}
    18 {31 40e-6 inf 3.75e-3}
    19 {31 40e-6 1.1 0}
    20 {31 40e-6 1.1 -3.75e-3}
    21 {31 40e-6 1.1 oops}
} {
    tcltest::test settling-$index "no wait from [list $arguments]" -body {
        trim::settling_wait {*}$arguments
    } -returnCodes error -match regexp -result {not a code change|must be above zero|not a finite number}
}

tcltest::test settling-22 {a missing input fails} -body {
    trim::settling_wait 31 40e-6 1.1
} -returnCodes error -match glob -result {wrong # args*}

tcltest::test settling-23 {the fall is the worse, given last} -body {
    near [settling::worst_error {rise 0.2e-3 fall -1.1e-3}] 1.1e-3 1e-15
} -result 1

tcltest::test settling-24 {the fall is the worse, given first} -body {
    near [settling::worst_error {fall -1.1e-3 rise 0.2e-3}] 1.1e-3 1e-15
} -result 1

tcltest::test settling-25 {the rise is the worse, given first} -body {
    near [settling::worst_error {rise 1.3e-3 fall -0.4e-3}] 1.3e-3 1e-15
} -result 1

tcltest::test settling-26 {the rise is the worse, given last} -body {
    near [settling::worst_error {fall -0.4e-3 rise 1.3e-3}] 1.3e-3 1e-15
} -result 1

tcltest::test settling-27 {no errors fail} -body {
    settling::worst_error {}
} -returnCodes error -result {no settling errors to take a worst from}

tcltest::test settling-28 {a garbled error fails} -body {
    settling::worst_error {rise 0.2e-3 fall {}}
} -returnCodes error -match glob -result {not a finite number*}

tcltest::test settling-29 {the largest change sets every bit at once, 10 ns after the edge} -body {
    settling::edge_commands 0 31
} -result [list \
    {alter @vtrim0[pwl] = [ 0 0 0.001 0 0.00100001 1.8 ]} \
    {alter @vtrim1[pwl] = [ 0 0 0.001 0 0.00100001 1.8 ]} \
    {alter @vtrim2[pwl] = [ 0 0 0.001 0 0.00100001 1.8 ]} \
    {alter @vtrim3[pwl] = [ 0 0 0.001 0 0.00100001 1.8 ]} \
    {alter @vtrim4[pwl] = [ 0 0 0.001 0 0.00100001 1.8 ]}]

tcltest::test settling-30 {the one-code fall releases bit 0 alone} -body {
    settling::edge_commands 17 16
} -result [list \
    {alter @vtrim0[pwl] = [ 0 1.8 0.001 1.8 0.00100001 0 ]} \
    {alter @vtrim1[pwl] = [ 0 0 0.001 0 0.00100001 0 ]} \
    {alter @vtrim2[pwl] = [ 0 0 0.001 0 0.00100001 0 ]} \
    {alter @vtrim3[pwl] = [ 0 0 0.001 0 0.00100001 0 ]} \
    {alter @vtrim4[pwl] = [ 0 1.8 0.001 1.8 0.00100001 1.8 ]}]

# pin levels

tcltest::test levels-1 {bit 0 comes first} -body {
    list [trim::levels 19] [trim::levels 0] [trim::levels 31]
} -result {{1.8 1.8 0.0 0.0 1.8} {0.0 0.0 0.0 0.0 0.0} {1.8 1.8 1.8 1.8 1.8}}

tcltest::test levels-2 {codes outside the range fail} -body {
    list [catch {trim::levels 32}] [catch {trim::levels -1}] [catch {trim::levels 3.0}]
} -result {1 1 1}

# search on the divider model

tcltest::test search-1 {ideal switches, output 21.3 mV high at code 16} -body {
    set result [model_search 1.8213 0]
    list [dict get $result predicted] [dict get $result neighbour] \
        [dict get $result code] [near [dict get $result reading] 1.79853375] $::measured
} -result {10 11 10 1 {16 10 11}}

tcltest::test search-2 {carry with 0.5 unit switches, code 16 kept over the predicted 15} -body {
    set result [model_search 1.802 0.5]
    list [dict get $result predicted] [dict get $result neighbour] \
        [dict get $result code] [near [dict get $result reading] 1.802] $::measured
} -result {15 16 16 1 {16 15}}

tcltest::test search-3 {carry with 0.5 unit switches, code 17 found above 16} -body {
    set result [model_search 1.7985 0.5]
    list [dict get $result predicted] [dict get $result neighbour] \
        [dict get $result code] [near [dict get $result reading] 1.8009893679385331] $::measured
} -result {16 17 17 1 {16 17}}

tcltest::test search-4 {an output beyond the range stops at code 0} -body {
    set result [model_search 1.875 0]
    list [dict get $result code] [near [dict get $result reading] 1.8125] $::measured
} -result {0 1 {16 0}}

tcltest::test search-5 {an output below the range stops at code 31} -body {
    set result [model_search 1.7 0]
    list [dict get $result code] [near [dict get $result reading] 1.753125] $::measured
} -result {31 1 {16 31}}

tcltest::test search-6 {the untrimmed reading is the code 16 output} -body {
    near [dict get [model_search 1.8213 0] untrimmed] 1.8213
} -result 1

tcltest::test search-7 {a garbled measurement fails the search} -body {
    trim::search [list apply {{code} {return "1.80 V"}}]
} -returnCodes error -match glob -result {not a finite number*}

tcltest::test search-8 {a failed measurement fails the search} -body {
    trim::search [list apply {{code} {error "no operating point at code $code"}}]
} -returnCodes error -result {no operating point at code 16}

# bench parsing

tcltest::test bench-1 {a clean response has no problems} -body {
    session::problems [case_text op_response.txt]
} -result {}

tcltest::test bench-2 {an ngspice error is a problem} -body {
    llength [session::problems [case_text error_response.txt]]
} -result 2

tcltest::test bench-3 {a missing vector is a problem} -body {
    session::problems "ngspice 3 -> print vout_now\nWarning from checkvalid: vector vout_now is not available or has zero length.\n"
} -result {{Warning from checkvalid: vector vout_now is not available or has zero length.}}

tcltest::test bench-4 {the analysis temperature is read} -body {
    session::temperature [case_text op_response.txt]
} -result 70.0

tcltest::test bench-5 {two analyses in one response fail} -body {
    session::temperature [case_text two_analyses_response.txt]
} -returnCodes error -result {one analysis temperature expected, found 2}

tcltest::test bench-7 {a response with no analysis at all fails} -body {
    session::temperature [case_text error_response.txt]
} -returnCodes error -result {one analysis temperature expected, found 0}

tcltest::test bench-8 {an operating point from a transient is noticed} -body {
    list [session::from_transient [case_text transient_response.txt]] \
        [session::from_transient [case_text op_response.txt]] \
        [trim::value [case_text transient_response.txt] vout_now]
} -result {1 0 1.799120331}

tcltest::test bench-9 {typical corner adds its own point at both loads} -body {
    set points [bench::verification_points 3.0 27.0 12]
    list [llength $points] [lindex $points 8] [lindex $points 9]
} -result {10 {active 0 vin 3.0 temp 27.0 load 0.1e-6 code 12} {active 0 vin 3.0 temp 27.0 load 50e-6 code 12}}

tcltest::test bench-10 {extreme corners add no point of their own} -body {
    list [llength [bench::verification_points 2.2 0.0 12]] [llength [bench::verification_points 4.0 70.0 12]]
} -result {8 8}

tcltest::test bench-11 {the eight extremes} -body {
    set corners {}
    foreach point [bench::verification_points 2.2 0.0 5] {
        dict with point {
            lappend corners "$vin $temp $load $code $active"
        }
    }
    set corners
} -result {{2.2 0 0.1e-6 5 0} {2.2 0 50e-6 5 0} {2.2 70 0.1e-6 5 0} {2.2 70 50e-6 5 0} {4.0 0 0.1e-6 5 0} {4.0 0 50e-6 5 0} {4.0 70 0.1e-6 5 0} {4.0 70 50e-6 5 0}}

tcltest::test bench-12 {the deck includes the header, cells and macro by absolute path} -body {
    set deck [split [bench::deck /run/header.spice /run/cells.spice 1.2] \n]
    list [lindex $deck 0] [lindex $deck 1] [lindex $deck 2] \
        [expr {[lindex $deck 3] eq ".include [file join $project spice tnr_regulator.spice]"}] \
        [expr {"rsupply supply vin 0.2" in $deck}] \
        [expr {"vreference reference 0 1.2" in $deck}] \
        [expr {"rreference reference vref 10k" in $deck}] \
        [expr {"resr esr 0 0.1" in $deck}] \
        [expr {[lindex $deck 4] eq ".include [file join $project benches status_pins.spice]"}] \
        [expr {"xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator" in $deck}]
} -result {{tnr_regulator trim search} {.include /run/header.spice} {.include /run/cells.spice} 1 1 1 1 1 1 1}

tcltest::test bench-13 {a missing setting fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {bench::setting SIGNOFF_DIR} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_DIR is not set}}

# one ngspice process on a kit divider with mismatch

proc kit_deck {directory seed temp} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [file join $directory kit_$seed.sp]
    set handle [open $deck w]
    puts $handle "kit divider with mismatch"
    puts $handle ".lib [file join $pdk sky130A libs.tech combined sky130.lib.spice] tt_mm"
    puts $handle ".option seed=$seed"
    puts $handle ".temp $temp"
    puts $handle ".include [file join $::cases kit_divider.spice]"
    puts $handle ".end"
    close $handle
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $handle
    return $deck
}

proc kit_point {channel temp} {
    set text [session::ask $channel [list "option temp=$temp" "destroy all" "op" \
        "let ratio_now = v(middle)/v(supply)" "let drain_now = -i(vdrain)" "print ratio_now drain_now"]]
    if {[session::temperature $text] != $temp} {
        error "analysis ran at the wrong temperature"
    }
    return [list [trim::value $text ratio_now] [trim::value $text drain_now]]
}

tcltest::test session-1 {one process keeps its mismatch draw across temperatures, which reach the models} -body {
    set directory [file join [tcltest::temporaryDirectory] kit_session]
    file delete -force $directory
    file mkdir $directory

    set channel [session::start [kit_deck $directory 7 27] $directory]
    set first [kit_point $channel 27]
    set hot [kit_point $channel 70]
    set again [kit_point $channel 27]
    session::finish $channel

    set channel [session::start [kit_deck $directory 7 70] $directory]
    set fresh [kit_point $channel 70]
    session::finish $channel

    list \
        [expr {$again eq $first}] \
        [expr {abs([lindex $first 0] - 0.5) > 1e-4}] \
        [expr {abs([lindex $hot 1] / [lindex $first 1] - 1) > 0.03}] \
        [near [lindex $fresh 0] [lindex $hot 0] 1e-9] \
        [near [lindex $fresh 1] [lindex $hot 1] [expr {1e-7 * [lindex $hot 1]}]]
} -result {1 1 1 1 1}

tcltest::test session-2 {an unknown command fails its response} -body {
    set directory [file join [tcltest::temporaryDirectory] kit_session]
    set channel [session::start [kit_deck $directory 7 27] $directory]
    set code [catch {session::ask $channel {"frobnicate"}} message]
    session::finish $channel
    list $code $message
} -result {1 {ngspice reported: frobnicate: no such command available in ngspice}}
