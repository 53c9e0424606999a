package require csv

namespace eval crossings {
    variable header {row where value unit netlist}
}

# strict numbers
proc crossings::number {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]
        || [catch {expr {double($text)}} value]
        || abs($value) > 1.7976931348623157e308} {
        error "not a finite number: \"$text\""
    }
    return $value
}

# toml values

# the separator after an array item or inline table entry
proc crossings::after_item {text closer what} {
    set text [string trimleft $text]
    if {[string index $text 0] eq ","} {
        return [string trimleft [string range $text 1 end]]
    }
    if {[string index $text 0] ne $closer} {
        error "bad $what near: $text"
    }
    return $text
}

# Reads one value of the few forms that the configurations use on a single
# line (string, number, boolean, array, inline table) and returns it with the
# rest of the text. Strings come back as they are, arrays as lists and inline
# tables as dicts.
proc crossings::parse_value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"([^"\\]*)"(.*)$} $text -> value rest]} {
                error "unterminated string: $text"
            }
            return [list $value $rest]
        }
        \[ {
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\]"} {
                lassign [parse_value $text] item text
                lappend items $item
                set text [crossings::after_item $text "\]" array]
            }
            return [list $items [string range $text 1 end]]
        }
        \{ {
            set table {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\}"} {
                if {![regexp {^([A-Za-z0-9_]+)\s*=(.*)$} $text -> key text]} {
                    error "bad inline table near: $text"
                }
                lassign [parse_value $text] item text
                dict set table $key $item
                set text [crossings::after_item $text "\}" "inline table"]
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {![regexp {^([^\s,\]\}#]+)(.*)$} $text -> word rest]} {
                error "no value in: $text"
            }
            if {$word ni {true false}} {
                number $word
            }
            return [list $word $rest]
        }
    }
}

# Returns a list of sections, each a pair of its header (such as [[spec]])
# and a dict of its keys.
proc crossings::parse_config {text} {
    set sections {}
    set name {}
    set keys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?[A-Za-z_.]+\]\]?$} $line]} {
            lappend sections [list $name $keys]
            set name $line
            set keys {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=(.*)$} $line -> key rest]} {
            error "line $number is not a key and value: $line"
        }
        if {[catch {parse_value $rest} parsed]} {
            error "line $number: $parsed"
        }
        lassign $parsed value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "line $number has more after its value: $rest"
        }
        if {[dict exists $keys $key]} {
            error "line $number repeats $key"
        }
        dict set keys $key $value
    }
    lappend sections [list $name $keys]
    return $sections
}

proc crossings::sections {sections kind} {
    set found {}
    foreach section $sections {
        lassign $section name keys
        if {$name eq $kind} {
            lappend found $keys
        }
    }
    return $found
}

# rows and limits

proc crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {$low} {
        return "at least [dict get $row min]$unit"
    } elseif {$high} {
        return "at most [dict get $row max]$unit"
    }
    error "row [dict get $row name] has no limit"
}

proc crossings::met {row value} {
    if {[dict exists $row min] && $value < [number [dict get $row min]]} {
        return 0
    }
    if {[dict exists $row max] && $value > [number [dict get $row max]]} {
        return 0
    }
    return 1
}

# Every row of the crossings must carry the limit of each signoff row of the
# same figure, so that a limit changed in one place cannot pass unseen here.
proc crossings::check_limits {rows references} {
    foreach row $rows {
        set figure [dict get $row figure]
        set mine [limit_text $row]
        set matched 0
        foreach reference $references {
            if {[dict get $reference figure] ne $figure} {
                continue
            }
            set theirs [limit_text $reference]
            if {$theirs ne $mine} {
                error "$figure is limited to $mine here but to $theirs by row [dict get $reference name]"
            }
            incr matched
        }
        if {$matched == 0} {
            error "$figure has no row in the signoff configuration"
        }
    }
}

# The crossings must simulate the same netlists as the signoff run, so the
# cells, their views and the simulator settings must be the same.
proc crossings::check_netlists {sections references} {
    foreach kind {{[library]} {[[cell]]} {[spice]}} {
        set mine [sections $sections $kind]
        set theirs {}
        foreach reference $references {
            lappend theirs {*}[sections $reference $kind]
        }
        if {$mine ne $theirs} {
            error "the sections $kind differ from those of the signoff configuration"
        }
    }
}

# The place of each value as signoff sim writes it: the corner, then each
# swept parameter as name=value in the order of the row.
proc crossings::places {row corners} {
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
    }
    set places {}
    foreach corner $corners {
        set partial [list $corner]
        if {[dict exists $row at]} {
            dict for {name values} [dict get $row at] {
                set longer {}
                foreach place $partial {
                    foreach value $values {
                        lappend longer "$place $name=$value"
                    }
                }
                set partial $longer
            }
        }
        lappend places {*}$partial
    }
    return $places
}

proc crossings::bench {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

# The command that runs one value again on its own.
proc crossings::command {config row place} {
    set words [split $place " "]
    set command "signoff sim $config [bench $row] --corner [lindex $words 0]"
    foreach setting [lrange $words 1 end] {
        append command " --at $setting"
    }
    return $command
}

# values

# Returns a dict of row and place to a pair of value and unit.
proc crossings::parse_values {text} {
    variable header
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] == 0 || [csv::split [lindex $lines 0]] ne $header} {
        error "not a table of values: its first line is not \"[join $header ,]\""
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "line $number has [llength $fields] fields, not [llength $header]"
        }
        lassign $fields row place value unit netlist
        if {[catch {number $value} parsed]} {
            error "line $number: $parsed"
        }
        if {[dict exists $values $row $place]} {
            error "line $number repeats $row at $place"
        }
        dict set values $row $place [list $parsed $unit $netlist]
    }
    return $values
}

# table

# Returns one record for each value that the rows expect, in the order of
# the rows, and the count of those that have no value.
proc crossings::records {config_name rows corners values} {
    set records {}
    set missing 0
    foreach row $rows {
        set name [dict get $row name]
        foreach place [places $row $corners] {
            set record [dict create figure [dict get $row figure] place $place \
                limit [limit_text $row] command [command $config_name $row $place]]
            if {![dict exists $values $name $place]} {
                dict set record value "no value"
                dict set record result "not run"
                dict set record netlist ""
                incr missing
            } else {
                lassign [dict get $values $name $place] value unit netlist
                if {[dict exists $row unit] && $unit ne [dict get $row unit]} {
                    error "$name at $place is in $unit, not [dict get $row unit]"
                }
                dict set record value [format %.4g $value]
                dict set record result [expr {[met $row $value] ? "met" : "not met"}]
                dict set record netlist $netlist
            }
            lappend records $record
        }
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            error "values of $name, which is no row of the crossings"
        }
    }
    return [list $records $missing]
}

proc crossings::text_table {records} {
    set columns {figure place value limit result}
    set titles {Figure Crossing Value Limit Result}
    set lines [list $titles]
    foreach record $records {
        lappend lines [lmap column $columns {dict get $record $column}]
    }
    set widths {}
    foreach title $titles {
        lappend widths 0
    }
    foreach line $lines {
        set index 0
        foreach field $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set text ""
    foreach line $lines {
        set padded {}
        foreach field $line width $widths {
            lappend padded [format %-${width}s $field]
        }
        append text [string trimright [join $padded "  "]] \n
    }
    return $text
}

proc crossings::rst_table {records} {
    set netlists {}
    foreach record $records {
        if {[dict get $record netlist] ne ""} {
            lappend netlists [dict get $record netlist]
        }
    }
    set netlists [lsort -unique $netlists]
    set text ".. list-table:: Figures at the crossings\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - Figure\n     - Crossing\n     - Value\n     - Limit\n     - Result\n     - Command\n"
    foreach record $records {
        append text "   * - [dict get $record figure]\n"
        foreach column {place value limit result} {
            append text "     - [dict get $record $column]\n"
        }
        append text "     - ``[dict get $record command]``\n"
    }
    if {[llength $netlists] > 0} {
        append text "\nEvery run uses the cell views that signoff/regulator.toml configures, which signoff reports as [join $netlists { and }] netlists.\n"
    }
    return $text
}

# The document keeps its table between two comment lines, so that a new run
# replaces the table and leaves the written text alone.
proc crossings::splice {document table} {
    set begin ".. results begin\n"
    set end ".. results end\n"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first
        || [string first $begin $document [expr {$first + 1}]] >= 0
        || [string first $end $document [expr {$last + 1}]] >= 0} {
        error "the document has no single pair of lines \".. results begin\" and \".. results end\""
    }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $document $last end]
    return "$head\n$table\n$tail"
}

proc crossings::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc crossings::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Prints the table and writes it as text and as reStructuredText. Returns
# the count of values that are missing and the count expected.
proc crossings::report {config references values_path out} {
    set sections [parse_config [read_file $config]]
    set corners [lmap corner [sections $sections {[[corner]]}] {dict get $corner name}]
    set rows [sections $sections {[[spec]]}]
    if {[llength $corners] == 0 || [llength $rows] == 0} {
        error "$config names no corner or no row"
    }
    set reference_sections {}
    set reference_rows {}
    foreach reference $references {
        set parsed [parse_config [read_file $reference]]
        lappend reference_sections $parsed
        lappend reference_rows {*}[sections $parsed {[[spec]]}]
    }
    check_netlists $sections $reference_sections
    check_limits $rows $reference_rows

    if {![file exists $values_path]} {
        error "no values at $values_path: signoff sim did not finish"
    }
    lassign [records $config $rows $corners [parse_values [read_file $values_path]]] records missing

    set text [text_table $records]
    puts -nonewline $text
    file mkdir $out
    write_file [file join $out table.txt] $text
    write_file [file join $out results.rst] [rst_table $records]
    return [list $missing [llength $records]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--document" && [llength $argv] == 3} {
        lassign $argv - document table
        if {[catch {
            crossings::write_file $document \
                [crossings::splice [crossings::read_file $document] [crossings::read_file $table]]
        } message]} {
            puts stderr "crossings: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh tcl/crossings.tcl CONFIG VALUES OUT REFERENCE..."
        puts stderr "       tclsh tcl/crossings.tcl --document DOCUMENT TABLE"
        exit 2
    }
    lassign $argv config values_path out
    if {[catch {crossings::report $config [lrange $argv 3 end] $values_path $out} counts]} {
        puts stderr "crossings: $counts"
        exit 1
    }
    lassign $counts missing total
    if {$missing > 0} {
        puts stderr "crossings: no value for $missing of $total figures, so a bench did not run"
        exit 1
    }
}
