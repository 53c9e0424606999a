source [file join [file dirname [file normalize [info script]]] trim.tcl]

# The step source adds to the trim bench's DC source and is zero at the
# operating point, so the search runs unchanged. The long active period
# starts 2.5 ms after the short one, without the wake bench's 100 ms
# windows for the peak, which the code-16 bench prints, so that 30 samples
# fit the time of a CI run.
namespace eval wake {
    variable state_step "pwl(0 0 10u 0 10.01u 1.8 30u 1.8 30.01u 0 2.5m 0 2.50001m 1.8 32.5m 1.8 32.50001m 0)"
    variable measurements {
        "meas tran standby_level find v(vout) at=9.9u"
        "meas tran wake_high max v(vout) from=10u to=30u"
        "meas tran short_return find v(vout) at=2.03m"
        "meas tran long_low min v(vout) from=2.5m to=32.5m"
        "meas tran long_return find v(vout) at=34.50001m"
        "let rise_mv = 1000*(wake_high - standby_level)"
        "let return_short_mv = 1000*abs(short_return - 1.8)"
        "let return_long_mv = 1000*abs(long_return - 1.8)"
        "let active_level_mv = 1000*(long_low - standby_level)"
        "print rise_mv return_short_mv return_long_mv active_level_mv"
    }
    variable figures {rise_mv return_short_mv return_long_mv active_level_mv}
}

proc wake::run {} {
    variable state_step
    variable measurements
    variable figures
    bench::begin $state_step
    set code [bench::trim_sample]
    bench::measure [dict create active 0 vin 3.0 temp 27 load 0.1e-6 code $code]
    set commands [list \
        "tran 20n 34.6m 0 20u" \
        "meas tran start_level find v(vout) at=1u" \
        "meas tran end_level find v(vout) at=10u" \
        "let cap_current_na = 4.7e-6*(end_level - start_level)/9e-6*1e9" \
        "print cap_current_na"]
    set text [session::ask $bench::channel [concat $commands $measurements]]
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
