source [file join [file dirname [file normalize [info script]]] trim.tcl]

# The step sources add to the trim bench's DC sources and are zero at the
# operating point, so the search runs unchanged.
namespace eval handover {
    variable state_step "pulse(0 1.8 10u 10n 10n 1 2)"
    variable extra {"iload_step vout 0 pwl(0 0 30u 0 31u 9.9999m)"}
}

proc handover::run {} {
    variable state_step
    variable extra
    bench::begin $state_step $extra
    set code [bench::trim_sample]
    bench::measure [dict create active 0 vin 3.0 temp 27 load 0.1e-6 code $code]
    set text [session::ask $bench::channel {
        "tran 10n 130u 0 20n"
        "meas tran before find v(vout) at=29.9u"
        "meas tran lowest min v(vout) from=30u to=130u"
        "let drop_now = 1000*(before - lowest)"
        "print drop_now"
    }]
    set drop [trim::value $text drop_now]
    session::finish $bench::channel
    set bench::channel {}
    puts "code = $code"
    puts [format "drop_mv = %.4f" $drop]
}

bench::main handover::run
