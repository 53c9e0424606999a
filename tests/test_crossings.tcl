package require tcltest

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
source [file join $project tcl crossings.tcl]

proc case_path {name} {
    return [file join $::cases $name]
}

proc case_rows {name} {
    return [crossings::sections [crossings::parse_config [crossings::read_file [case_path $name]]] {[[spec]]}]
}

proc case_records {values} {
    set rows [case_rows crossings_config.toml]
    set parsed [crossings::parse_values [crossings::read_file [case_path $values]]]
    return [crossings::records benches/crossings.toml $rows {slow_cold fast_high_passives} $parsed]
}

proc summary {records} {
    return [lmap record $records {
        list [dict get $record place] [dict get $record value] [dict get $record result]
    }]
}

# configuration

tcltest::test config-1 {corners and rows are read with their keys} -body {
    set sections [crossings::parse_config [crossings::read_file [case_path crossings_config.toml]]]
    set corners [crossings::sections $sections {[[corner]]}]
    set rows [crossings::sections $sections {[[spec]]}]
    list [lmap corner $corners {dict get $corner name}] \
        [dict get [lindex $corners 1] params] \
        [dict get [lindex $rows 0] at] [dict get [lindex $rows 1] max]
} -result {{slow_cold fast_high_passives} {vref 1.2} {iload {0.1u 50u}} 0.5}

tcltest::test config-2 {a comma inside a string does not split it} -body {
    dict get [lindex [case_rows crossings_reference.toml] 0] about
} -result {Standby loop phase margin at 0.1 uA and 50 uA}

tcltest::test config-3 {an inline table with several keys and an array} -body {
    lindex [crossings::parse_value { {temp = 70, vdd = 2.2, iload = ["10u", "10m"]} # hot}] 0
} -result {temp 70 vdd 2.2 iload {10u 10m}}

tcltest::test config-4 {an unterminated array fails} -body {
    crossings::parse_config "\[\[spec\]\]\nat = {iload = \[\"10u\", \"10m\"}\n"
} -returnCodes error -match glob -result {line 2: bad array*}

tcltest::test config-5 {a value that is no number, string or boolean fails} -body {
    crossings::parse_config "\[\[spec\]\]\nmax = 5O\n"
} -returnCodes error -result {line 2: not a finite number: "5O"}

tcltest::test config-6 {a key given twice in one section fails} -body {
    crossings::parse_config "\[\[spec\]\]\nmax = 5\nmax = 6\n"
} -returnCodes error -result {line 3 repeats max}

# places and commands

tcltest::test places-1 {every corner with every swept value, in order} -body {
    crossings::places [lindex [case_rows crossings_config.toml] 0] {slow_cold fast_high_passives}
} -result {{slow_cold iload=0.1u} {slow_cold iload=50u} {fast_high_passives iload=0.1u} {fast_high_passives iload=50u}}

tcltest::test places-2 {two swept parameters nest in the order of the row} -body {
    crossings::places {name a figure b.c at {temp {0 70} vdd {2.2 4.0}}} {slow}
} -result {{slow temp=0 vdd=2.2} {slow temp=0 vdd=4.0} {slow temp=70 vdd=2.2} {slow temp=70 vdd=4.0}}

tcltest::test places-3 {a row that names its corners keeps to them} -body {
    crossings::places {name a figure b.c corners {fast}} {slow fast}
} -result {fast}

tcltest::test command-1 {the command runs one value again} -body {
    crossings::command benches/crossings.toml {figure loop_standby.pm_deg} {fast_high_passives iload=50u}
} -result {signoff sim benches/crossings.toml loop_standby --corner fast_high_passives --at iload=50u}

# limits

tcltest::test limit-1 {a lower limit, an upper limit and both} -body {
    list [crossings::limit_text {name a min 45 unit deg}] \
        [crossings::limit_text {name a max 0.5 unit mV}] \
        [crossings::limit_text {name a min -25 max 0 unit mV}]
} -result {{at least 45 deg} {at most 0.5 mV} {-25 to 0 mV}}

tcltest::test limit-2 {a row with no limit fails} -body {
    crossings::limit_text {name a unit mV}
} -returnCodes error -result {row a has no limit}

tcltest::test met-1 {values on both sides of each limit, and on it} -body {
    list [crossings::met {min 45} 44.9] [crossings::met {min 45} 45] [crossings::met {min 45} 45.1] \
        [crossings::met {max 50} 50.1] [crossings::met {max 50} 50] [crossings::met {max 50} 49.9] \
        [crossings::met {min -25 max 0} -25.1] [crossings::met {min -25 max 0} -12] [crossings::met {min -25 max 0} 0.1]
} -result {0 1 1 0 1 1 0 1 0}

tcltest::test reference-1 {limits that agree with the signoff rows pass} -body {
    crossings::check_limits [case_rows crossings_config.toml] [case_rows crossings_reference.toml]
} -result {}

tcltest::test reference-2 {a limit that differs from a signoff row fails} -body {
    set references [case_rows crossings_reference.toml]
    lset references 1 [dict replace [lindex $references 1] max 0.4]
    crossings::check_limits [case_rows crossings_config.toml] $references
} -returnCodes error -result {divider.step_error_mv is limited to at most 0.5 mV here but to at most 0.4 mV by row divider_step_error}

tcltest::test reference-3 {a figure that no signoff row limits fails} -body {
    crossings::check_limits [case_rows crossings_config.toml] [lrange [case_rows crossings_reference.toml] 0 0]
} -returnCodes error -result {divider.step_error_mv has no row in the signoff configuration}

proc case_sections {name} {
    return [crossings::parse_config [crossings::read_file [case_path $name]]]
}

tcltest::test netlists-1 {the same cells and views pass} -body {
    crossings::check_netlists [case_sections crossings_config.toml] [list [case_sections crossings_reference.toml]]
} -result {}

tcltest::test netlists-2 {a layout named only in the signoff configuration fails} -body {
    set reference "[crossings::read_file [case_path crossings_reference.toml]]\n\[\[cell\]\]\nname = \"tnr_divider\"\nlayout = \"layout/tnr_divider.gds\"\n"
    crossings::check_netlists [case_sections crossings_config.toml] [list [crossings::parse_config $reference]]
} -returnCodes error -result {the sections [[cell]] differ from those of the signoff configuration}

tcltest::test netlists-3 {other simulator options fail} -body {
    set reference "[crossings::read_file [case_path crossings_reference.toml]]\n\[spice\]\noptions = \"reltol=1e-4\"\n"
    crossings::check_netlists [case_sections crossings_config.toml] [list [crossings::parse_config $reference]]
} -returnCodes error -result {the sections [spice] differ from those of the signoff configuration}

# values

tcltest::test values-1 {a known table gives each value with its verdict} -body {
    lassign [case_records crossings_values.csv] records missing
    list $missing [summary $records]
} -result {0 {{{slow_cold iload=0.1u} 90.03 met} {{slow_cold iload=50u} 81.76 met} {{fast_high_passives iload=0.1u} 90.13 met} {{fast_high_passives iload=50u} 43.94 {not met}} {slow_cold 0.0542 met} {fast_high_passives 0.04261 met}}}

tcltest::test values-2 {a garbled value fails} -body {
    case_records crossings_garbled.csv
} -returnCodes error -result {line 3: not a finite number: "81.76.272"}

tcltest::test values-3 {a missing value is counted and reported as not run} -body {
    lassign [case_records crossings_missing.csv] records missing
    list $missing [lindex [summary $records] 3]
} -result {1 {{fast_high_passives iload=50u} {no value} {not run}}}

tcltest::test values-4 {a table without its header fails} -body {
    crossings::parse_values "standby_phase_margin,slow_cold iload=0.1u,90.03,deg,schematic\n"
} -returnCodes error -match glob -result {not a table of values*}

tcltest::test values-5 {an empty table fails} -body {
    crossings::parse_values ""
} -returnCodes error -match glob -result {not a table of values*}

tcltest::test values-6 {a value given twice fails} -body {
    crossings::parse_values "row,where,value,unit,netlist\na,slow,1,mV,schematic\na,slow,2,mV,schematic\n"
} -returnCodes error -result {line 3 repeats a at slow}

tcltest::test values-7 {a value in another unit fails} -body {
    set rows [case_rows crossings_config.toml]
    set values [crossings::parse_values "row,where,value,unit,netlist\ndivider_step_error,slow_cold,54,uV,schematic\n"]
    crossings::records benches/crossings.toml $rows {slow_cold} $values
} -returnCodes error -result {divider_step_error at slow_cold is in uV, not mV}

tcltest::test values-8 {a value that is not finite fails} -body {
    crossings::parse_values "row,where,value,unit,netlist\na,slow,nan,mV,schematic\n"
} -returnCodes error -result {line 2: not a finite number: "nan"}

# the script

proc run_script {values} {
    set out [file join [tcltest::configure -tmpdir] crossings_$values]
    set status [catch {
        exec tclsh [file join $::project tcl crossings.tcl] [case_path crossings_config.toml] \
            [case_path $values] $out [case_path crossings_reference.toml] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $out $output]
}

tcltest::test script-1 {a missed limit is printed and the script still succeeds} -body {
    lassign [run_script crossings_values.csv] status out output
    list $status [regexp {loop_standby.pm_deg\s+fast_high_passives iload=50u\s+43.94\s+at least 45 deg\s+not met} $output] \
        [file exists [file join $out table.txt]] [file exists [file join $out results.rst]]
} -result {0 1 1 1}

tcltest::test script-2 {a missing value makes the script fail after printing the table} -body {
    lassign [run_script crossings_missing.csv] status out output
    list $status [regexp {fast_high_passives iload=50u\s+no value\s+at least 45 deg\s+not run} $output] \
        [regexp {no value for 1 of 6 figures} $output]
} -result {1 1 1}

tcltest::test script-3 {a garbled table makes the script fail} -body {
    lassign [run_script crossings_garbled.csv] status out output
    list $status $output
} -result {1 {crossings: line 3: not a finite number: "81.76.272"}}

tcltest::test script-4 {no table at all makes the script fail} -body {
    lassign [run_script crossings_absent.csv] status out output
    list $status [string match {crossings: no values at *} $output]
} -result {1 1}

tcltest::test rst-1 {the document table lists each value with its command} -body {
    lassign [case_records crossings_values.csv] records missing
    set text [crossings::rst_table $records]
    list [string match {.. list-table:: *} $text] \
        [expr {[string first "     - ``signoff sim benches/crossings.toml divider --corner slow_cold``\n" $text] > 0}] \
        [string match "*which signoff reports as schematic netlists.\n" $text]
} -result {1 1 1}

# document

tcltest::test splice-1 {a new table replaces the old one and nothing else} -body {
    crossings::splice "Title\n\nText.\n\n.. results begin\n\nold table\n\n.. results end\n\nMore text.\n" "new table\n"
} -result "Title\n\nText.\n\n.. results begin\n\nnew table\n\n.. results end\n\nMore text.\n"

tcltest::test splice-2 {a document without its markers fails} -body {
    crossings::splice "Title\n\nText.\n" "new table\n"
} -returnCodes error -match glob -result {the document has no single pair*}

tcltest::test splice-3 {markers in the wrong order fail} -body {
    crossings::splice ".. results end\nold\n.. results begin\n" "new table\n"
} -returnCodes error -match glob -result {the document has no single pair*}

tcltest::test splice-4 {a second pair of markers fails} -body {
    crossings::splice ".. results begin\n.. results end\n.. results begin\n.. results end\n" "new\n"
} -returnCodes error -match glob -result {the document has no single pair*}
