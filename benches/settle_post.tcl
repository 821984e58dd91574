set band 0.05

source [file join [file dirname [info script]] post_common.tcl]

# NAME VALUE LINES
proc read_values {path wanted} {
    set values [dict create]
    set line_number 0
    foreach line [lines_of $path] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            fail "$path line $line_number: expected 'name value'"
        }
        lassign $words name text
        if {[dict exists $values $name]} {
            fail "$path line $line_number: $name given twice"
        }
        dict set values $name [number $text "$path line $line_number"]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            fail "$path: $name is missing"
        }
    }
    return $values
}

# WAVEFORM TABLE
# ngspice's wrdata with one time column and vector names in the first line.
proc read_wave {path columns} {
    set header {}
    set table [dict create]
    set line_number 0
    foreach line [lines_of $path] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $words
            foreach name [list time {*}$columns] {
                if {$name ni $header} {
                    fail "$path: the column $name is missing"
                }
                dict set table $name {}
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            fail "$path line $line_number: [llength $words] values for [llength $header] columns"
        }
        foreach name $header text $words {
            if {[dict exists $table $name]} {
                dict lappend table $name [number $text "$path line $line_number"]
            }
        }
    }
    if {$header eq "" || [llength [dict get $table time]] < 2} {
        fail "$path holds no waveform"
    }
    set previous -inf
    foreach moment [dict get $table time] {
        if {$moment < $previous} {
            fail "$path: time runs backwards at $moment"
        }
        set previous $moment
    }
    return $table
}

# SETTLING
# The last moment outside the band around the settled value, counted from the reference time. A
# waveform that ends outside the band reads as settling at its end.
proc settle_ns {times samples final reference} {
    global band
    if {$final == 0} {
        fail "a settled value of zero has no band"
    }
    set last -inf
    foreach moment $times sample $samples {
        if {abs($sample - $final) > $band * abs($final)} {
            set last $moment
        }
    }
    if {$last == -inf} {
        return 0.0
    }
    return [expr {max(1e9 * ($last - $reference), 0.0)}]
}

# SWEEP
# How far the samples leave the range between the two codes' values, in percent of nominal.
proc outside_pct {samples first second nominal} {
    if {$nominal <= 0} {
        fail "nominal current $nominal is not positive"
    }
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set worst 0.0
    foreach sample $samples {
        set worst [expr {max($worst, $sample - $high, $low - $sample)}]
    }
    return [expr {100 * $worst / $nominal}]
}

# DRIFT
# Change from the average before to the average in the window, in percent of the window's.
proc drift_pct {before window} {
    if {$window == 0} {
        fail "a window average of zero has no drift"
    }
    return [expr {100 * abs($window - $before) / abs($window)}]
}

proc show {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# MAIN
set mode settle
if {[lindex $argv 0] eq "--drift"} {
    set mode drift
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "SIGNOFF_DIR is not set and no folder was given"
}

if {$mode eq "drift"} {
    set values [read_values [file join $folder top_drift.txt] {vdd_before vdd_window vcc_before vcc_window}]
    set vdd [drift_pct [dict get $values vdd_before] [dict get $values vdd_window]]
    set vcc [drift_pct [dict get $values vcc_before] [dict get $values vcc_window]]
    show [dict create vdd_drift_pct $vdd vcc_drift_pct $vcc bias_drift_pct [expr {max($vdd, $vcc)}]]
    exit 0
}

set values [read_values [file join $folder settle_values.txt] {event reference_time nominal iq_final driver_final}]
set wave [read_wave [file join $folder settle_wave.txt] {iq driver}]
set times [dict get $wave time]
if {[dict get $values event] == 7} {
    if {![dict exists $values iq_flipped]} {
        fail "settle_values.txt: iq_flipped is missing for the sweep"
    }
    set outside [outside_pct [dict get $wave iq] [dict get $values iq_final] [dict get $values iq_flipped] [dict get $values nominal]]
    show [dict create sweep_outside_pct $outside]
} else {
    set reference [dict get $values reference_time]
    set iq [settle_ns $times [dict get $wave iq] [dict get $values iq_final] $reference]
    set driver [settle_ns $times [dict get $wave driver] [dict get $values driver_final] $reference]
    show [dict create settle_ns [expr {max($iq, $driver)}] iq_settle_ns $iq driver_settle_ns $driver]
}
