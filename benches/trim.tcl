set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

namespace eval session {
    variable count 0
    variable marker "@@response"
}

# One ngspice process serves the whole search, because a second process of
# the same sample would draw its mismatch again.
proc session::start {deck directory} {
    if {[auto_execok stdbuf] eq "" || [auto_execok ngspice] eq ""} {
        error "stdbuf and ngspice must both be on the path"
    }
    set here [pwd]
    cd $directory
    set channel [open [list |stdbuf -oL -eL ngspice -p $deck 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line -blocking 1 -translation lf
    ask $channel {}
    return $channel
}

# Every response ends with its own marker, so a slow analysis is simply waited for.
proc session::ask {channel commands} {
    variable count
    variable marker
    incr count
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker $count"
    set text {}
    while {[gets $channel line] >= 0} {
        if {$line eq "$marker $count"} {
            set problems [problems $text]
            if {[llength $problems] > 0} {
                error "ngspice reported: [join $problems {; }]"
            }
            return $text
        }
        append text $line \n
    }
    error "ngspice ended before it answered: [string range $text end-2000 end]"
}

# Command echoes start with the prompt and are not output.
proc session::problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[regexp {^ngspice [0-9]+ ->} $line]} {
            continue
        }
        if {[regexp -nocase {\merror\M|no such command|is not available|not found|aborted|singular} $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

proc session::temperature {text} {
    set found [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) and TNOM} $text]
    if {[llength $found] != 2} {
        error "one analysis temperature expected, found [expr {[llength $found] / 2}]"
    }
    return [trim::number [lindex $found 1]]
}

proc session::from_transient {text} {
    return [regexp {Transient op started} $text]
}

proc session::finish {channel} {
    puts $channel quit
    while {[gets $channel line] >= 0} {}
    close $channel
}

proc session::abandon {channel} {
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
    catch {close $channel}
}

# The trim load sits near the logarithmic middle of the standby range,
# because the pass device runs in weak inversion there and its load error
# grows with the log of the current.
namespace eval bench {
    variable channel {}
    variable trim_vin 3.0
    variable trim_temp 27
    variable trim_load 5e-6
    variable light_load 0.1e-6
    variable high 1.8
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::deck {header netlist vref {state_step 0} {extra {}}} {
    global root
    return [join [concat [list \
        "tnr_regulator trim search" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice tnr_regulator.spice]" \
        ".include [file join $root benches status_pins.spice]" \
        "" \
        "* the default 100 iterations leave a few active points at a transient op" \
        ".option itl1=1000" \
        "* KLU, twice as fast here as this ngspice's default Sparse to the same figures" \
        ".option klu" \
        "" \
        "vsupply supply 0 3.0" \
        "rsupply supply vin 0.2" \
        "vreference reference 0 $vref" \
        "rreference reference vref 10k" \
        "vstate state_drive state_step 0" \
        "vstate_step state_step 0 $state_step" \
        "rstate state_drive state 1k" \
        "vtrim0 trim0_drive 0 0" \
        "rtrim0 trim0_drive trim0 1k" \
        "vtrim1 trim1_drive 0 0" \
        "rtrim1 trim1_drive trim1 1k" \
        "vtrim2 trim2_drive 0 0" \
        "rtrim2 trim2_drive trim2 1k" \
        "vtrim3 trim3_drive 0 0" \
        "rtrim3 trim3_drive trim3 1k" \
        "vtrim4 trim4_drive 0 1.8" \
        "rtrim4 trim4_drive trim4 1k" \
        "cout vout esr 4.7u" \
        "resr esr 0 0.1" \
        "iload vout 0 5u" \
        "" \
        "* latch set at the active points, as after a power-up" \
        "* In active mode op otherwise rests on the state with the latch cleared and" \
        "* fails over to a transient op. The status cell drives SET to VIN once VOUT" \
        "* is up, so 1 ohm to VIN picks the state it would reach without moving it." \
        "rset vin xdut.set 1e15" \
        "" \
        "* Some active points still ran gmin and source stepping out and stopped at a" \
        "* transient op with VOUT short of regulation and OAS near ground. Starting" \
        "* from the regulating state of the 3.0 V active points finds it, and the" \
        "* standby points reach the same figures from there as from zero." \
        ".nodeset v(vout)=1.8 v(xdut.pga)=2.1 v(xdut.oas)=2.5 v(xdut.act)=3.0 v(xdut.actb)=0" \
        "" \
        "xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator"] \
        $extra [list ".end"]] \n]\n
}

proc bench::describe {point} {
    dict with point {
        set mode [expr {$active ? "active" : "standby"}]
        return [format "%s %.1f V %g C %g uA code %d" $mode $vin $temp [expr {$load * 1e6}] $code]
    }
}

# The reference is the voltage across the bias cell's resistor, printed
# beside every point so that a dead reference fails the point.
proc bench::measure {point} {
    variable channel
    variable high
    dict with point {}
    set commands [list \
        "alter vsupply dc = $vin" \
        "alter iload dc = $load" \
        "alter vstate dc = [expr {$active ? $high : 0.0}]" \
        "alter rset = [expr {$active ? 1 : 1e15}]" \
        "option temp=$temp"]
    foreach level [trim::levels $code] bit {0 1 2 3 4} {
        lappend commands "alter vtrim$bit dc = $level"
    }
    lappend commands \
        "destroy all" \
        "op" \
        "let vout_now = v(vout)" \
        "let vin_now = v(vin)" \
        "let act_now = v(xdut.act)" \
        "let reference_now = 1000*v(xdut.xbias.vr)" \
        "print vout_now vin_now act_now reference_now"
    set text [session::ask $channel $commands]

    set analysed [session::temperature $text]
    set vout [trim::value $text vout_now]
    set supply [trim::value $text vin_now]
    set act [trim::value $text act_now]
    set reference [trim::value $text reference_now]
    puts [format "point %s: vout %.6f V, reference %.3f mV" [describe $point] $vout $reference]

    # A transient operating point can stop short of the DC solution, with
    # the output capacitor still charging.
    if {[session::from_transient $text]} {
        error "the operating point did not converge at [describe $point]"
    }

    if {abs($analysed - $temp) > 1e-6} {
        error "the analysis ran at $analysed C instead of $temp C"
    }
    if {$reference < 1.0} {
        error "the current reference did not start at [describe $point]"
    }
    if {($act > $supply / 2) != $active} {
        error "the mode control did not follow STATE at [describe $point]"
    }
    return $vout
}

proc bench::standby {code} {
    variable trim_vin
    variable trim_temp
    variable trim_load
    return [measure [dict create active 0 vin $trim_vin temp $trim_temp load $trim_load code $code]]
}

proc bench::verification_points {vdd temp code} {
    set points {}
    foreach vin {2.2 4.0} {
        foreach corner_temp {0 70} {
            foreach load {0.1e-6 50e-6} {
                lappend points [dict create active 0 vin $vin temp $corner_temp load $load code $code]
            }
        }
    }
    set extreme [expr {($vdd == 2.2 || $vdd == 4.0) && ($temp == 0 || $temp == 70)}]
    if {!$extreme} {
        foreach load {0.1e-6 50e-6} {
            lappend points [dict create active 0 vin $vdd temp $temp load $load code $code]
        }
    }
    return $points
}

proc bench::begin {{state_step 0} {extra {}}} {
    variable channel
    set directory [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set vref [trim::number [setting SIGNOFF_VREF]]

    set init [file join $directory .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
        close $handle
    }
    set deck [file join $directory trim.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $header $netlist $vref $state_step $extra]
    close $handle
    set channel [session::start $deck $directory]
}

proc bench::trim_sample {} {
    set result [trim::search bench::standby]
    set code [dict get $result code]
    puts [format "untrimmed_error_mv = %.4f" [expr {([dict get $result untrimmed] - $trim::target) * 1e3}]]
    puts [format "search: predicted code %d, neighbour %d, kept %d" \
        [dict get $result predicted] [dict get $result neighbour] $code]
    return $code
}

proc bench::run {} {
    variable channel
    variable trim_vin
    variable trim_temp
    variable light_load

    set vdd [trim::number [setting SIGNOFF_VDD]]
    set temp [trim::number [setting SIGNOFF_TEMP]]
    begin
    set code [trim_sample]

    set readings {}
    foreach point [verification_points $vdd $temp $code] {
        lappend readings [measure $point]
    }
    set light [dict create active 0 vin $trim_vin temp $trim_temp load $light_load code $code]
    set standby [measure $light]
    set active [measure [dict replace $light active 1]]
    session::finish $channel
    set channel {}

    puts [format "trimmed_error_mv = %.4f" [expr {[trim::worst_error $readings] * 1e3}]]
    puts "code = $code"
    puts [format "active_level_mv = %.4f" [expr {($active - $standby) * 1e3}]]
}

proc bench::main {{body run}} {
    variable channel
    if {[catch {{*}$body} message]} {
        if {$channel ne {}} {
            session::abandon $channel
        }
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main
}
