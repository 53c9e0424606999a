set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]
source [file join $root tcl model.tcl]

namespace eval model {
    variable temperatures {0 27 70}
    variable supplies {2.2 3.0 4.0}
    variable pass_currents {0.1e-6 0.3e-6 1e-6 3e-6 10e-6 30e-6 60e-6}
    variable output_level 1.8
    variable copies 30
    variable yield_samples 1000
    variable yield_seed 1
    variable yield_window 10e-3
    variable folder {}
    variable header {}
    variable netlist {}
    variable vref {}
    variable channel {}
    variable present {}
}

proc model::tag {value} {
    return [string map {. p - m} $value]
}

proc model::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc model::deck {name body {header {}}} {
    variable folder
    variable netlist
    if {$header eq {}} {
        set header $model::header
    }
    set deck [file join $folder $name.sp]
    write $deck [join [concat [list $name ".include $header" ".include $netlist"] $body [list .end]] \n]\n
    return $deck
}

# One batch run of a block deck. Every response is kept beside its deck.
proc model::simulate {name body {header {}}} {
    variable folder
    set deck [deck $name $body $header]
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL -eL ngspice -b $deck 2>@1} text]
    cd $here
    write [file join $folder $name.log] $text
    if {$status} {
        error "ngspice failed on the $name deck: [string range $text end-1000 end]"
    }
    set problems [session::problems $text]
    if {[llength $problems] > 0} {
        error "ngspice reported on the $name deck: [join $problems {; }]"
    }
    return $text
}

# The nominal header with mismatch switched on, so that each copy of a block
# in one deck draws its own devices under the header's fixed seed.
proc model::mismatch_header {} {
    variable folder
    variable header
    set handle [open $header]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^\.param MC_MM_SWITCH=0$} $text {.param MC_MM_SWITCH=1} text]
    if {$count != 1} {
        error "the header has $count mismatch switches set to 0, not one"
    }
    set path [file join $folder mismatch_header.spice]
    write $path $text
    return $path
}

# each trim pin driven through 1 kohm
proc model::trim_sources {suffix code} {
    set lines {}
    foreach level [trim::levels $code] bit {0 1 2 3 4} {
        lappend lines \
            "vtrim$bit$suffix trim${bit}_drive$suffix 0 $level" \
            "rtrim$bit$suffix trim${bit}_drive$suffix trim$bit$suffix 1k"
    }
    return $lines
}

proc model::trim_alters {suffix code} {
    set lines {}
    foreach level [trim::levels $code] bit {0 1 2 3 4} {
        lappend lines "alter vtrim$bit$suffix dc = $level"
    }
    return $lines
}

# divider segments and closed switches
proc model::divider {} {
    variable temperatures
    variable output_level
    set nodes {vout s4 s3 s2 s1 s0 fb}
    set body [concat [list \
        "vout_source supply 0 $output_level" \
        "rsupply supply vout 10" \
        "xdivider vout fb 0 trim0 trim1 trim2 trim3 trim4 tap tnr_divider" \
        "cgate fb 0 0.3p"] [trim_sources {} 0] [list .control]]
    foreach temp $temperatures {
        foreach code {31 0} state {open closed} {
            lappend body "option temp=$temp" {*}[trim_alters {} $code] "op"
            set names {}
            foreach node $nodes {
                set name divider_[tag $temp]_${state}_$node
                set probe [expr {$node in {vout fb} ? "v($node)" : "v(xdivider.$node)"}]
                lappend body "let $name = $probe"
                lappend names $name
            }
            set current divider_[tag $temp]_${state}_current
            lappend body "let $current = -i(vout_source)" "print $current [join $names]"
        }
    }
    lappend body .endc
    set text [simulate divider $body]

    set result [dict create]
    foreach temp $temperatures {
        foreach state {open closed} {
            set current [trim::value $text divider_[tag $temp]_${state}_current]
            if {$current <= 0} {
                error "no current in the divider at $temp C"
            }
            set levels {}
            foreach node $nodes {
                lappend levels [trim::value $text divider_[tag $temp]_${state}_$node]
            }
            lappend levels 0.0
            set resistances {}
            for {set i 0} {$i < [llength $nodes]} {incr i} {
                lappend resistances [expr {([lindex $levels $i] - [lindex $levels $i+1]) / $current}]
            }
            dict set result $temp $state $resistances
            dict set result $temp ${state}_current $current
        }
    }
    return $result
}

# source-gate voltage of the pass device at each current
proc model::pass {divider_current} {
    variable temperatures
    variable supplies
    variable pass_currents
    variable output_level
    set body [list \
        "vsupply supply 0 3.0" \
        "rsupply supply vin 0.2" \
        "vgate vin gate 0.8" \
        "rgate gate pgs 10k" \
        "* the drain is held at the output level, and its current is the measurement" \
        "vdrain vout 0 $output_level" \
        "xpass vin vout pgs vin tnr_standby_pass" \
        ".control"]
    foreach temp $temperatures {
        set balance [expr {$bench::trim_load + [dict get $divider_current $temp]}]
        lappend body "option temp=$temp"
        foreach vin $supplies {
            lappend body "alter vsupply dc = $vin" "dc vgate 0.2 2.0 0.002"
            foreach current [concat $pass_currents [list $balance]] index [concat $pass_currents [list balance]] {
                lappend body "meas dc pass_[tag $temp]_[tag $vin]_[tag $index] when i(vdrain)=$current"
            }
        }
    }
    lappend body .endc
    set text [simulate pass $body]

    set result [dict create]
    foreach temp $temperatures {
        foreach vin $supplies {
            set points {}
            foreach current $pass_currents {
                lappend points [list $current [trim::value $text pass_[tag $temp]_[tag $vin]_[tag $current]]]
            }
            dict set result $temp $vin points $points
            dict set result $temp $vin balance [trim::value $text pass_[tag $temp]_[tag $vin]_balance]
        }
    }
    return $result
}

proc model::ota_instance {suffix fb pgs} {
    return [list \
        "xbias$suffix vin 0 isb$suffix vin vin vin vn$suffix 0 ready$suffix run$suffix vin vin vin tnr_bias" \
        "vtail$suffix isb_ota$suffix isb$suffix 0" \
        "xota$suffix vin 0 vref $fb $pgs isb_ota$suffix vin tnr_standby_ota"]
}

proc model::operating_point {channel commands names} {
    lappend commands "destroy all" "op" "print [join $names]"
    set text [session::ask $channel $commands]
    if {[session::from_transient $text]} {
        error "an operating point of a block did not converge"
    }
    set values {}
    foreach name $names {
        lappend values [trim::value $text $name]
    }
    return $values
}

# The output is held by a source at a pass-gate level, so that the input
# that nulls its current is the offset at that level. The current is close
# to linear within a few millivolts, so two points and one correction find
# the null.
proc model::null {channel probe center} {
    set step 0.001
    set low [expr {$center - $step}]
    set high [expr {$center + $step}]
    lassign [operating_point $channel [list "alter vfb dc = $low"] [list $probe]] current_low
    lassign [operating_point $channel [list "alter vfb dc = $high"] [list $probe]] current_high
    set slope [expr {($current_high - $current_low) / ($high - $low)}]
    if {$slope == 0} {
        error "the ota output current does not follow its input"
    }
    set zero [expr {$low - $current_low / $slope}]
    lassign [operating_point $channel [list "alter vfb dc = $zero"] [list $probe]] current
    return [list [expr {$zero - $current / $slope}] [expr {abs($slope)}]]
}

# supply, reference and feedback input of the ota decks
proc model::ota_surroundings {} {
    variable vref
    return [list \
        "vsupply supply 0 3.0" \
        "rsupply supply vin 0.2" \
        "vreference reference 0 $vref" \
        "rreference reference vref 10k" \
        "vfb fb_drive 0 $vref" \
        "rfb fb_drive fb 10k"]
}

proc model::ota {levels} {
    variable temperatures
    variable supplies
    variable vref
    variable output_level
    set body [concat [ota_surroundings] \
        [list "* PGS is held by a source, whose current is the measurement" "vlevel vin pgs 1.0"] \
        [ota_instance {} fb pgs]]
    set channel [session::start [deck ota $body] $model::folder]
    set result [dict create]
    foreach temp $temperatures {
        session::ask $channel [list "option temp=$temp"]
        foreach vin $supplies {
            session::ask $channel [list "alter vsupply dc = $vin"]
            set names [expr {$vin == 3.0 ? {balance light heavy} : {balance}}]
            foreach name $names {
                session::ask $channel [list "alter vlevel dc = [dict get $levels $temp $name]"]
                lassign [null $channel i(vlevel) $vref] zero gm
                dict set result $temp $vin $name $zero
                if {$name eq "balance"} {
                    dict set result $temp $vin gm $gm
                }
            }
        }
        session::ask $channel [list "alter vsupply dc = 3.0" "alter vlevel dc = [dict get $levels $temp balance]"]
        lassign [operating_point $channel [list "alter vfb dc = $vref"] {i(vtail)}] tail
        dict set result $temp tail $tail
    }
    session::finish $channel

    # output range on the pass gate
    set body [concat [ota_surroundings] [list \
        "vdrain out 0 $output_level" \
        "xpass vin out pgs vin tnr_standby_pass"] \
        [ota_instance {} fb pgs]]
    set channel [session::start [deck ota_range $body] $model::folder]
    foreach temp $temperatures {
        session::ask $channel [list "option temp=$temp"]
        lassign [operating_point $channel [list "alter vfb dc = [expr {$vref + 0.1}]"] {v(vin) v(pgs)}] supply top
        lassign [operating_point $channel [list "alter vfb dc = [expr {$vref - 0.1}]"] {v(pgs)}] bottom
        dict set result $temp top [expr {$supply - $top}]
        dict set result $temp bottom $bottom
    }
    session::finish $channel
    return $result
}

# offset spread over copies at the trim point
proc model::ota_spread {balance} {
    variable copies
    variable vref
    set body [concat [ota_surroundings] \
        [list "* each PGS is held by a source, whose current is the measurement"]]
    set probes {}
    for {set k 1} {$k <= $copies} {incr k} {
        lappend body "vlevel_$k vin pgs_$k $balance" {*}[ota_instance _$k fb pgs_$k]
        lappend probes i(vlevel_$k)
    }
    set channel [session::start [deck ota_spread $body [mismatch_header]] $model::folder]
    session::ask $channel [list "option temp=$bench::trim_temp" "alter vsupply dc = $bench::trim_vin"]
    set step 0.005
    set low [operating_point $channel [list "alter vfb dc = [expr {$vref - $step}]"] $probes]
    set high [operating_point $channel [list "alter vfb dc = [expr {$vref + $step}]"] $probes]
    session::finish $channel
    set offsets {}
    foreach current_low $low current_high $high {
        set slope [expr {($current_high - $current_low) / (2 * $step)}]
        if {$slope == 0} {
            error "an ota copy does not follow its input"
        }
        lappend offsets [expr {-$step - $current_low / $slope}]
    }
    return $offsets
}

# ratio spread over copies at code 16
proc model::divider_spread {} {
    variable copies
    variable output_level
    set body [concat [list "vout_source supply 0 $output_level" "rsupply supply vout 10"] [trim_sources {} 16]]
    for {set k 1} {$k <= $copies} {incr k} {
        lappend body "xdivider_$k vout fb_$k 0 trim0 trim1 trim2 trim3 trim4 tap_$k tnr_divider"
    }
    lappend body ".control" "option temp=$bench::trim_temp" "op"
    set names {}
    for {set k 1} {$k <= $copies} {incr k} {
        lappend body "let spread_ratio_$k = v(fb_$k) / v(vout)"
        lappend names spread_ratio_$k
    }
    lappend body "print [join $names]" .endc
    set text [simulate divider_spread $body [mismatch_header]]
    set ratios {}
    foreach name $names {
        lappend ratios [trim::value $text $name]
    }
    return $ratios
}

# model parameters from the block runs
proc model::parameters {divider pass ota} {
    variable temperatures
    variable supplies
    variable vref
    variable output_level
    set corner_temp [bench::setting SIGNOFF_TEMP]
    if {$corner_temp ni $temperatures} {
        error "the corner's temperature $corner_temp C is not among the block runs' $temperatures"
    }
    set parameters [dict create]

    # divider
    set totals {}
    set switch_totals {}
    foreach temp $temperatures {
        set open [dict get $divider $temp open]
        set closed [dict get $divider $temp closed]
        set switches {}
        foreach bit {4 3 2 1 0} segment [lrange $open 0 4] leg [lrange $closed 0 4] {
            dict set switches $bit [switch_resistance $segment $leg]
        }
        set total 0.0
        foreach resistance $open {
            set total [expr {$total + $resistance}]
        }
        lappend totals $total
        set switch_total 0.0
        foreach bit {0 1 2 3 4} {
            set switch_total [expr {$switch_total + [dict get $switches $bit]}]
        }
        lappend switch_totals $switch_total
        dict set divider $temp switches $switches
    }
    lassign [relative $temperatures $totals] total tc1 tc2
    set scale [expr {1 + $tc1 * ($corner_temp - $model::reference_temperature) \
        + $tc2 * ($corner_temp - $model::reference_temperature) ** 2}]
    set open [dict get $divider $corner_temp open]
    foreach bit {4 3 2 1 0} segment [lrange $open 0 4] {
        dict set parameters segment$bit [expr {$segment / $scale}]
    }
    dict set parameters divider_top [expr {[lindex $open 5] / $scale}]
    dict set parameters divider_bottom [expr {[lindex $open 6] / $scale}]
    dict set parameters divider_tc1 $tc1
    dict set parameters divider_tc2 $tc2
    lassign [relative $temperatures $switch_totals] switch_total switch_tc1 switch_tc2
    set switch_scale [expr {1 + $switch_tc1 * ($corner_temp - $model::reference_temperature) \
        + $switch_tc2 * ($corner_temp - $model::reference_temperature) ** 2}]
    foreach bit {0 1 2 3 4} {
        dict set parameters switch$bit [expr {[dict get $divider $corner_temp switches $bit] / $switch_scale}]
    }
    dict set parameters switch_tc1 $switch_tc1
    dict set parameters switch_tc2 $switch_tc2

    # pass device
    set fits {}
    set lambdas {}
    foreach temp $temperatures {
        set fit [fit_pass [dict get $pass $temp 3.0 points] $temp]
        dict set fits $temp $fit
        lappend lambdas [lambda $fit $temp \
            [expr {2.2 - $output_level}] [dict get $pass $temp 2.2 balance] \
            [expr {4.0 - $output_level}] [dict get $pass $temp 4.0 balance]]
    }
    set lambda [mean $lambdas]
    if {$lambda < 0} {
        error "the pass device gives a negative channel-length modulation: $lambdas"
    }
    set specific {}
    set thresholds {}
    set slopes {}
    foreach temp $temperatures {
        lappend specific [expr {[dict get $fits $temp specific_current] / (1 + $lambda * (3.0 - $output_level))}]
        lappend thresholds [dict get $fits $temp threshold]
        lappend slopes [dict get $fits $temp slope]
    }
    foreach name {pass_specific_current pass_slope} values [list $specific $slopes] {
        lassign [relative $temperatures $values] value tc1 tc2
        dict set parameters $name $value
        dict set parameters ${name}_tc1 $tc1
        dict set parameters ${name}_tc2 $tc2
    }
    lassign [polynomial $temperatures $thresholds] value tc1 tc2
    dict set parameters pass_threshold $value
    dict set parameters pass_threshold_tc1 $tc1
    dict set parameters pass_threshold_tc2 $tc2
    dict set parameters pass_lambda $lambda

    # ota
    set gms {}
    set gains {}
    set offsets_nominal {}
    set balances {}
    set lines {}
    foreach temp $temperatures {
        lappend gms [dict get $ota $temp 3.0 gm]
        set light [dict get $pass $temp 3.0 light]
        set heavy [dict get $pass $temp 3.0 heavy]
        set swing [expr {[dict get $ota $temp 3.0 light] - [dict get $ota $temp 3.0 heavy]}]
        if {$swing <= 0} {
            error "the ota input does not fall as its output is pulled down at $temp C"
        }
        lappend gains [expr {($heavy - $light) / $swing}]
        lappend offsets_nominal [expr {[dict get $ota $temp 3.0 balance] - $vref}]
        lappend balances [dict get $pass $temp 3.0 balance]
        lappend lines [expr {([dict get $ota $temp 4.0 balance] - [dict get $ota $temp 2.2 balance]) / 1.8}]
    }
    foreach name {ota_gm ota_gain} values [list $gms $gains] {
        lassign [relative $temperatures $values] value tc1 tc2
        dict set parameters $name $value
        dict set parameters ${name}_tc1 $tc1
        dict set parameters ${name}_tc2 $tc2
    }
    foreach name {ota_offset ota_balance} values [list $offsets_nominal $balances] {
        lassign [polynomial $temperatures $values] value tc1 tc2
        dict set parameters $name $value
        dict set parameters ${name}_tc1 $tc1
        dict set parameters ${name}_tc2 $tc2
    }
    dict set parameters ota_offset_line [mean $lines]
    dict set parameters ota_tail [dict get $ota $corner_temp tail]
    dict set parameters ota_out_high [dict get $ota $corner_temp top]
    dict set parameters ota_out_low [dict get $ota $corner_temp bottom]
    dict set parameters load $bench::trim_load

    return $parameters
}

# spreads of the offset and the ratio error, from the mismatch runs
proc model::spreads {parameters} {
    set offsets [ota_spread [dict get $parameters ota_balance]]
    set ratios [divider_spread]
    set ratio_sigma [expr {[sigma $ratios] / [mean $ratios]}]
    if {[sigma $offsets] == 0 || $ratio_sigma == 0} {
        error "the mismatch runs drew no spread"
    }
    set top_share [expr {[dict get $parameters divider_top] / ([dict get $parameters divider_top] \
        + [dict get $parameters divider_bottom] + [dict get $parameters segment4])}]
    return [dict create \
        offset_sigma [sigma $offsets] \
        ratio_sigma $ratio_sigma \
        ratio_error_sigma [expr {$ratio_sigma / $top_share}]]
}

proc model::card {parameters} {
    set words {}
    dict for {name value} $parameters {
        if {$name ni {ota_offset ratio_error}} {
            lappend words "+ $name=[format %.10g $value]"
        }
    }
    return [concat [list ".model standby tnr_standby"] $words]
}

proc model::session_deck {name body} {
    variable folder
    set directory [file join $folder model]
    file mkdir $directory
    set deck [file join $directory $name.sp]
    write $deck [join [concat [list $name] $body [list .end]] \n]\n
    return [session::start $deck $directory]
}

# the model in the trim bench's own surroundings
proc model::begin {parameters} {
    variable channel
    variable vref
    set body [concat [list \
        "vsupply supply 0 $bench::trim_vin" \
        "rsupply supply vin 0.2" \
        "vreference reference 0 $vref" \
        "rreference reference vref 10k"] \
        [trim_sources {} 16]]
    lappend body \
        "cout vout esr 4.7u" \
        "resr esr 0 0.1" \
        "nstandby vin 0 vout vref trim0 trim1 trim2 trim3 trim4 standby ota_offset=[dict get $parameters ota_offset]" \
        {*}[card $parameters]
    set channel [session_deck standby_model $body]
}

proc model::measure {point} {
    variable channel
    dict with point {}
    if {$active} {
        error "the model has no active loop"
    }
    set commands [list \
        "alter vsupply dc = $vin" \
        "altermod standby load = $load" \
        "option temp=$temp" \
        {*}[trim_alters {} $code] \
        "destroy all" \
        "op" \
        "let vout_now = v(vout)" \
        "print vout_now"]
    set text [session::ask $channel $commands]
    if {abs([session::temperature $text] - $temp) > 1e-6} {
        error "the model ran at the wrong temperature at [bench::describe $point]"
    }
    set vout [trim::value $text vout_now]
    puts [format "model %s: vout %.6f V" [bench::describe $point] $vout]
    return $vout
}

proc model::standby {code} {
    return [measure [dict create active 0 vin $bench::trim_vin temp $bench::trim_temp \
        load $bench::trim_load code $code]]
}

proc model::finish {} {
    variable channel
    session::finish $channel
    set channel {}
}

# Each sample runs the trim procedure itself as a coroutine, and every
# reading that the samples ask for in one round comes from one operating
# point of all of them together.
proc model::ask {code} {
    return [yield [list measure $code]]
}

proc model::search {sample} {
    return [list done [trim::search ::model::ask]]
}

# Commands go in chunks, each answered before the next is written, because
# ngspice echoes every command and a full pipe would stall both ends.
proc model::ask_in_chunks {commands} {
    variable channel
    for {set i 0} {$i < [llength $commands]} {incr i 200} {
        session::ask $channel [lrange $commands $i [expr {$i + 199}]]
    }
}

# Only the bits that differ from a sample's present code are altered.
proc model::yield_round {codes} {
    variable channel
    variable present
    set commands {}
    dict for {sample code} $codes {
        set levels [trim::levels $code]
        foreach level $levels old [trim::levels [dict get $present $sample]] bit {0 1 2 3 4} {
            if {$level != $old} {
                lappend commands "alter vtrim${bit}_$sample dc = $level"
            }
        }
        dict set present $sample $code
    }
    ask_in_chunks $commands
    set commands [list "destroy all" "op"]
    set names {}
    foreach sample [dict keys $codes] {
        lappend names v(out_$sample)
        if {[llength $names] == 50} {
            lappend commands "print [join $names]"
            set names {}
        }
    }
    if {[llength $names] > 0} {
        lappend commands "print [join $names]"
    }
    set values [values [session::ask $channel $commands]]
    set readings [dict create]
    foreach sample [dict keys $codes] {
        if {![dict exists $values v(out_$sample)]} {
            error "no value of v(out_$sample)"
        }
        dict set readings $sample [trim::number [dict get $values v(out_$sample)]]
    }
    return $readings
}

# every printed value of a response at once, a name printed twice failing
proc model::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> key field]} {
            if {[dict exists $values $key]} {
                error "$key is printed twice"
            }
            dict set values $key $field
        }
    }
    return $values
}

proc model::yield_conditions {point} {
    variable channel
    dict with point {}
    set text [session::ask $channel [list \
        "alter vsupply dc = $vin" \
        "altermod standby load = $load" \
        "option temp=$temp"]]
}

proc model::trim_yield {parameters spreads} {
    variable yield_samples
    variable yield_seed
    variable yield_window
    variable channel
    variable vref

    # one stream, since Tcl's generator gives related streams for related seeds
    set draws [normal_draws [expr {2 * $yield_samples}] $yield_seed]
    set offset_draws [lrange $draws 0 $yield_samples-1]
    set ratio_draws [lrange $draws $yield_samples end]
    set model::present [dict create]
    # every sample has its own supply and reference impedance, so that no
    # sample's load moves another's supply
    set body [list "vsupply supply 0 $bench::trim_vin" "vreference reference 0 $vref"]
    for {set k 1} {$k <= $yield_samples} {incr k} {
        set offset [expr {[dict get $parameters ota_offset] \
            + [dict get $spreads offset_sigma] * [lindex $offset_draws $k-1]}]
        set ratio_error [expr {[dict get $spreads ratio_error_sigma] * [lindex $ratio_draws $k-1]}]
        dict set model::present $k 16
        lappend body \
            "rsupply_$k supply vin_$k 0.2" \
            "rreference_$k reference vref_$k 10k" \
            {*}[trim_sources _$k 16] \
            "n$k vin_$k 0 out_$k vref_$k trim0_$k trim1_$k trim2_$k trim3_$k trim4_$k standby ota_offset=$offset ratio_error=$ratio_error"
    }
    lappend body {*}[card $parameters]
    set channel [session_deck yield $body]

    # trim every sample at the trim point
    yield_conditions [dict create vin $bench::trim_vin temp $bench::trim_temp load $bench::trim_load]
    set requests [dict create]
    set results [dict create]
    for {set k 1} {$k <= $yield_samples} {incr k} {
        lassign [coroutine ::model::sample_$k ::model::search $k] kind value
        if {$kind eq "done"} {
            dict set results $k $value
        } else {
            dict set requests $k $value
        }
    }
    while {[dict size $requests] > 0} {
        set readings [yield_round $requests]
        set next [dict create]
        dict for {k code} $requests {
            lassign [::model::sample_$k [dict get $readings $k]] kind value
            if {$kind eq "done"} {
                dict set results $k $value
            } else {
                dict set next $k $value
            }
        }
        set requests $next
    }

    # verify every sample at its own code
    set codes [dict create]
    set untrimmed {}
    dict for {k result} $results {
        dict set codes $k [dict get $result code]
        lappend untrimmed [expr {[dict get $result untrimmed] - $trim::target}]
    }
    set worst [dict create]
    set vdd [trim::number [bench::setting SIGNOFF_VDD]]
    set temp [trim::number [bench::setting SIGNOFF_TEMP]]
    foreach point [bench::verification_points $vdd $temp 0] {
        yield_conditions $point
        set readings [yield_round $codes]
        dict for {k reading} $readings {
            set error [expr {$reading - $trim::target}]
            if {![dict exists $worst $k] || abs($error) > abs([dict get $worst $k])} {
                dict set worst $k $error
            }
        }
    }
    finish

    set errors {}
    for {set k 1} {$k <= $yield_samples} {incr k} {
        set error [dict get $worst $k]
        lappend errors $error
        puts [format "yield sample %d: trimmed error %.4f mV" $k [expr {$error * 1e3}]]
    }
    return [dict create errors $errors untrimmed $untrimmed \
        yield [yield_percent $errors $yield_window]]
}

proc model::setup {} {
    variable folder
    variable header
    variable netlist
    variable vref
    set folder [bench::setting SIGNOFF_DIR]
    set header [file normalize [bench::setting SIGNOFF_HEADER]]
    set netlist [file normalize [bench::setting SIGNOFF_NETLIST]]
    set vref [trim::number [bench::setting SIGNOFF_VREF]]
}

# block runs at every temperature of the verification points
proc model::characterise {} {
    set divider [divider]
    set divider_current [dict create]
    foreach temp $model::temperatures {
        dict set divider_current $temp [dict get $divider $temp open_current]
    }
    set pass [pass $divider_current]
    set levels [dict create]
    foreach temp $model::temperatures {
        set points [dict get $pass $temp 3.0 points]
        dict set levels $temp balance [dict get $pass $temp 3.0 balance]
        dict set levels $temp light [lindex $points 0 1]
        dict set levels $temp heavy [lindex $points end 1]
        dict set pass $temp 3.0 light [lindex $points 0 1]
        dict set pass $temp 3.0 heavy [lindex $points end 1]
    }
    set parameters [parameters $divider $pass [ota $levels]]
    dict for {name value} $parameters {
        puts [format "parameter %s = %.6g" $name $value]
    }
    puts [format "ota_gain_db = %.3f" [expr {20 * log10([dict get $parameters ota_gain])}]]
    puts [format "ota_gm_us = %.4f" [expr {[dict get $parameters ota_gm] * 1e6}]]
    puts [format "ota_offset_mv = %.4f" [expr {[dict get $parameters ota_offset] * 1e3}]]
    puts [format "ota_tail_na = %.2f" [expr {[dict get $parameters ota_tail] * 1e9}]]
    return $parameters
}

proc model::run {} {
    setup
    set vdd [trim::number [bench::setting SIGNOFF_VDD]]
    set temp [trim::number [bench::setting SIGNOFF_TEMP]]
    set parameters [characterise]
    set spreads [spreads $parameters]

    # transistors at nominal
    bench::begin
    set transistors [trim::search bench::standby]
    set code [dict get $transistors code]
    set points [bench::verification_points $vdd $temp $code]
    set references {}
    foreach point $points {
        lappend references [bench::measure $point]
    }
    session::finish $bench::channel
    set bench::channel {}

    # model, trimmed by the same procedure
    begin $parameters
    set own [trim::search model::standby]
    set error 0.0
    foreach point $points reference $references {
        set error [expr {max($error, abs([measure $point] - $reference))}]
    }
    finish

    set yield [trim_yield $parameters $spreads]

    puts [format "offset_sigma_mv = %.4f" [expr {[dict get $spreads offset_sigma] * 1e3}]]
    puts [format "ratio_sigma_ppm = %.2f" [expr {[dict get $spreads ratio_sigma] * 1e6}]]
    puts [format "transistor_code = %d" $code]
    puts [format "model_code = %d" [dict get $own code]]
    puts [format "pick_difference = %d" [expr {[dict get $own code] - $code}]]
    puts [format "error_mv = %.4f" [expr {$error * 1e3}]]
    puts [format "yield_untrimmed_sigma_mv = %.4f" [expr {[sigma [dict get $yield untrimmed]] * 1e3}]]
    puts [format "yield_percent = %.2f" [dict get $yield yield]]
}

# the block runs alone, for rows on the parameters
proc model::run_parameters {} {
    setup
    characterise
}

# A failed run leaves no ngspice session of the model behind.
proc model::guarded {body} {
    variable channel
    if {[catch {$body} message options]} {
        if {$channel ne {}} {
            session::abandon $channel
            set channel {}
        }
        return -options $options $message
    }
}

proc model::main {arguments} {
    switch -- $arguments {
        {} {bench::main {model::guarded model::run}}
        parameters {bench::main {model::guarded model::run_parameters}}
        default {
            puts stderr "error: unknown arguments: $arguments"
            exit 1
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main $argv
}
