proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

proc number {text where} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        fail "$where: '$text' is not finite"
    }
    return $value
}

proc lines_of {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# TABLE LINES
# One line of a numbered table whose header starts with key: the header (every name of columns must be
# in it) or a row, whose first field counts the rows from 1.
proc table_line {key columns words where headerVar tableVar} {
    upvar 1 $headerVar header $tableVar table
    if {[lindex $words 0] eq $key} {
        if {$header ne ""} {
            fail "$where: a second header line"
        }
        set header $words
        foreach name $columns {
            if {$name ni $header} {
                fail "$where: the column $name is missing"
            }
        }
        foreach name $header {
            dict set table $name {}
        }
        return
    }
    if {$header eq ""} {
        fail "$where: a line before the header: [join $words]"
    }
    if {[llength $words] != [llength $header]} {
        fail "$where: [llength $words] fields, the header has [llength $header]: [join $words]"
    }
    foreach name $header word $words {
        dict lappend table $name [number $word $where]
    }
    set count [lindex $words [lsearch -exact $header $key]]
    if {![string is digit -strict $count] || $count != [llength [dict get $table $key]]} {
        fail "$where: $key '$count' out of sequence"
    }
}

# INPUT FILE
# The file named on the command line, or the bench's own file in the run folder.
proc input_path {script file} {
    global argc argv env
    if {$argc > 1} {
        fail "usage: tclsh benches/$script ?$file?"
    } elseif {$argc == 1} {
        return [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $file]
    }
    fail "SIGNOFF_DIR is not set and no file was given"
}
