package require csv

# Each entry is the configuration and row of signoff's values, the
# parameter's name in the datasheet, its conditions, its sense (max where
# its limit is an upper one) and where the figure comes from.
set entries {
    {regulator standby_iq "Standby quiescent current" "no load, 4.0 V, 27 C" max core}
    {regulator active_iq "Active quiescent current" "no load, 3.0 V, 27 C" max core}
    {regulator untrimmed_error "Untrimmed output error" "3 sigma about the mean of 30 samples, 3.0 V, 27 C" max core}
    {regulator trimmed_error "Trimmed output error" "30 samples, 2.2 V to 4.0 V, 0 C to 70 C, 0.1 uA to 50 uA" max core}
    {regulator function_typical "Output error over a power-up and mode cycle" "standby, active at 10 mA, standby, code 16" max core}
    {regulator function_corners "Output error in regulation" "both modes, light and full load, code 16" max core}
    {regulator regulation_hot_low "Output error in regulation" "70 C and 2.2 V, code 16" max core}
    {regulator powerup_state_low "Output error after power-up" "STATE low, 40 ms after a 100 us ramp" max core}
    {regulator powerup_state_floating "Output error after power-up" "STATE floating, 40 ms after a 100 us ramp" max core}
    {regulator powerup_state_tied "Output error after power-up" "STATE tied to VOUT, 40 ms after a 100 us ramp" max core}
    {regulator handover_drop "Handover drop" "10 mA step 20 us after STATE rises" max core}
    {regulator handover_trimmed "Handover drop" "30 trimmed samples" max core}
    {regulator active_level_window "Active level less the standby level" "0.1 uA, 30 trimmed samples" min core}
    {regulator wake_rise "Output rise at a wake" "0.1 uA, code 16" max core}
    {regulator standby_after_short_active "Output 2 ms after a return to standby" "after 20 us active, distance from 1.8 V" max core}
    {regulator standby_after_long_active "Output 2 ms after a return to standby" "after 30 ms active, distance from 1.8 V" max core}
    {regulator standby_phase_margin "Standby loop phase margin" "0.1 uA and 50 uA" min core}
    {regulator active_phase_margin "Active loop phase margin" "10 uA and 10 mA" min core}
    {regulator standby_psrr "Standby PSRR" "1 kHz" min core}
    {regulator pass_leakage "Active pass device leakage" "standby, 70 C, 4.0 V" max core}
    {regulator bias_startup "Reference start-up" "after a 10 us or 10 ms ramp" max core}
    {regulator state_hysteresis "STATE hysteresis" "slow sweep through 1 kohm" min core}
    {regulator state_pulldown "STATE pull-down current" "STATE at 1.8 V" max core}
    {regulator trim_settling "Settling error at the end of the trim wait" "code 0 to 31 and 31 to 0, 5 uA" max core}
    {regulator standby_iq_corners "Standby quiescent current" "no load, 4.0 V, every corner" max core}
    {regulator powerup_loaded "Output error after power-up into 18 kohm" "STATE low and tied, 40 ms after a 100 us ramp" max core}
    {regulator powerup_loaded_pgood "PGOOD after power-up into 18 kohm" "STATE low and tied, 40 ms after a 100 us ramp" min core}
    {regulator powerup_peak_current "Supply current after the power-up ramp" "STATE tied to VOUT, after a 100 us ramp" max core}
    {regulator hot_plug_current "Current from a hot-plugged store" "100 uF through 10 ohm, after its first 5 us" max core}
    {regulator hot_plug_settled "Output error after a hot plug" "40 ms after the store is switched on" max core}
    {regulator brownout_recovery "Output error after a brown-out" "VIN at 1.9 V for 100 us, 10 mA, 200 us after" max core}
    {regulator limit_floor "Current limit" "VOUT 100 mV low, 3.0 V on ss at 0 C and 70 C" min core}
    {regulator limit_ceiling "Current limit" "VOUT 100 mV low, ff at 4.0 V and 70 C" max core}
    {regulator short_current "Supply current into a short" "0.5 ohm in active mode" max core}
    {regulator short_recovery_overshoot "Overshoot when a short is removed" "above 1.8 V, 10 mA" max core}
    {regulator limit_phase_margin "Current-limit loop phase margin" "0.5 ohm short" min core}
    {regulator pgood_threshold "PGOOD rising threshold" "percent of the output level, code 16" max core}
    {regulator pgood_hysteresis "PGOOD hysteresis" "slow VOUT ramp" min core}
    {regulator pgood_delay "PGOOD delay" "after the comparator rises" min core}
    {regulator pgood_low_powerup "PGOOD level before VOUT reaches 1.6 V" "power-up, STATE low and tied" max core}
    {regulator pgood_low_dip "PGOOD level before VOUT reaches 1.6 V" "after VIN dips to 0.5 V" max core}
    {regulator pgood_handover "Lowest PGOOD level" "through the handover" min core}
    {regulator ready_delay "READY delay" "from STATE rising" max core}
    {regulator ready_delay_hot_low "READY delay" "from STATE rising, 70 C and 2.2 V" max core}
    {regulator ready_fall "READY fall" "from STATE falling" max core}
    {regulator handover_at_ready "Handover drop" "10 mA step as READY rises" max core}
    {regulator handover_at_ready_hot_low "Handover drop" "10 mA step as READY rises, 70 C and 2.2 V" max core}
    {tnr_divider divider_step_error "Trim step error" "all 32 codes" max divider}
    {tnr_standby_ota standby_ota_offset "Standby OTA input offset" "3 sigma about the mean of 30 samples" max ota}
    {tnr_active_ota active_ota_offset "Active OTA input offset" "3 sigma about the mean of 30 samples, designed -9.18 mV at tt" max active_ota}
    {tnr_follower follower_pole "Follower pole" "active pass gate as its load, 100 uA into 1.8 V" min follower}
    {tnr_active_pass active_pass_sense_ratio "Sense ratio" "pass over sense current at 10 mA, design 1000" min active_pass}
    {tnr_limit limit_output "Limit output current" "into OAS at twice the trip sense current" min limit}
    {tnr_standby_pass standby_pass_current "Standby pass current" "gate at the schematic's 50 uA voltage, VOUT 1.8 V" min standby_pass}
    {regulator standby_ota_gain "Standby OTA gain" "3.0 V, 0.1 uA to 60 uA pass-gate levels" min blocks}
    {regulator model_agreement "Model against transistors" "trimmed output at 2.2 V to 4.0 V, 0 C to 70 C, 0.1 uA to 50 uA" max model}
    {regulator model_trim_yield "Trim yield within 10 mV" "1,000 model samples" min model}
}

set sources {
    core "seven cells extracted, bias, mode and status cells schematic"
    divider "extracted divider"
    ota "extracted standby OTA"
    active_ota "extracted active OTA"
    follower "extracted follower"
    active_pass "extracted active pass device"
    limit "extracted limit"
    standby_pass "extracted standby pass device"
    blocks "block run of the extracted standby OTA"
    model "Verilog-A model, parameters from the extracted core"
}

proc corner_of {where} {
    return [string trimright [lindex [split $where " "] 0] ,]
}

proc read_values {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set heading [csv::split [lindex $lines 0]]
    if {[lrange $heading 0 3] ne {row where value unit}} {
        error "$path does not start with the columns row, where, value, unit"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {![string is double -strict $value]} {
            error "$path has no number for $row at $where: \"$value\""
        }
        dict lappend values $row [list [corner_of $where] $value $unit]
    }
    return $values
}

proc figure {value} {
    return [format %.4g $value]
}

proc table {configurations entries sources} {
    set lines [list \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 24 28 9 9 9 7 14" \
        "" \
        "   * - Parameter" \
        "     - Conditions" \
        "     - Least" \
        "     - Typical" \
        "     - Greatest" \
        "     - Unit" \
        "     - Source"]
    foreach entry $entries {
        lassign $entry configuration row name conditions sense source
        if {![dict exists $configurations $configuration]} {
            error "no values of the configuration $configuration are given"
        }
        set values [dict get $configurations $configuration]
        if {![dict exists $values $row]} {
            error "the run has no values of $configuration $row"
        }
        set all {}
        set typical {}
        foreach item [dict get $values $row] {
            lassign $item corner value unit
            lappend all $value
            if {$corner eq "tt"} {
                lappend typical $value
            }
        }
        if {[llength $typical] == 0} {
            set typical_text "not run"
        } elseif {$sense eq "max"} {
            set typical_text [figure [tcl::mathfunc::max {*}$typical]]
        } else {
            set typical_text [figure [tcl::mathfunc::min {*}$typical]]
        }
        lappend lines \
            "   * - $name" \
            "     - $conditions" \
            "     - [figure [tcl::mathfunc::min {*}$all]]" \
            "     - $typical_text" \
            "     - [figure [tcl::mathfunc::max {*}$all]]" \
            "     - [string map {% percent} $unit]" \
            "     - [dict get $sources $source]"
    }
    return $lines
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tcl/datasheet.tcl RUN_NAME OUTPUT_RST CONFIGURATION=VALUES_CSV ..."
    exit 2
}
set run [lindex $argv 0]
set output [lindex $argv 1]
if {[catch {
    set configurations [dict create]
    foreach argument [lrange $argv 2 end] {
        if {![regexp {^([A-Za-z_]+)=(.+)$} $argument -> configuration path]} {
            error "not CONFIGURATION=VALUES_CSV: \"$argument\""
        }
        dict set configurations $configuration [read_values $path]
    }
    set lines [list \
        ".. Generated by tcl/datasheet.tcl from the values of $run. Do not edit." \
        ""]
    lappend lines {*}[table $configurations $entries $sources]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
} message]} {
    puts stderr "error: $message"
    exit 1
}
