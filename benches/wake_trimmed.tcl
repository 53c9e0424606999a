source [file join [file dirname [file normalize [info script]]] trim.tcl]

# The step source adds to the trim bench's DC source and is zero at the
# operating point, so the search runs unchanged. Its edges are those of
# the wake bench.
namespace eval wake {
    variable state_step "pwl(0 0 10u 0 10.01u 1.8 30u 1.8 30.01u 0 110m 0 110.00001m 1.8 140m 1.8 140.00001m 0)"
    variable figures {rise_mv return_short_mv return_long_mv peak_short_mv peak_long_mv active_level_mv}
}

proc wake::measurements {} {
    set handle [open [file join $::root benches wake_measure.control]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc wake::run {} {
    variable state_step
    variable figures
    bench::begin $state_step
    set code [bench::trim_sample]
    bench::measure [dict create active 0 vin 3.0 temp 27 load 0.1e-6 code $code]
    set commands [list \
        "tran 20n 240m 0 20u" \
        "meas tran start_level find v(vout) at=1u" \
        "meas tran end_level find v(vout) at=10u" \
        "let cap_current_na = 4.7e-6*(end_level - start_level)/9e-6*1e9" \
        "print cap_current_na"]
    set text [session::ask $bench::channel [concat $commands [measurements]]]
    session::finish $bench::channel
    set bench::channel {}

    set current [trim::value $text cap_current_na]
    if {abs($current) > 8} {
        error "the output is still moving, its capacitor carries $current nA"
    }
    puts "code = $code"
    foreach name $figures {
        puts [format "%s = %.4f" $name [trim::value $text $name]]
    }
}

bench::main wake::run
