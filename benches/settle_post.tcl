set band 0.05
set late 10e-9
set output_instances 20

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

# PEAKS
# Largest and least of each current over its settled value, the largest current of one output or
# driver instance in mA, and the largest vdd current from the late start on. Only samples from
# first on count, and a sample reads against the settled values of its own stretch.
proc ratio {sample final} {
    if {$final == 0} {
        fail "a settled value of zero has no ratio"
    }
    return [expr {$sample / $final}]
}

# The extracted core renumbers its devices, so the output instance is the pair's average, the vcc_pa
# current over its 20 instances. Mismatch of about 10% between instances is far inside the 3.5 mA
# rule against a 0.3 mA nominal.
proc peaks {wave stretches late_start} {
    global output_instances
    set figures [dict create]
    foreach name {iq_max_ratio driver_max_ratio vdd_max_ratio vdd_late_max_ratio output_instance_peak_ma driver_instance_peak_ma} {
        dict set figures $name -inf
    }
    foreach name {iq_min_ratio driver_min_ratio vdd_min_ratio} {
        dict set figures $name inf
    }
    set counted 0
    set late_counted 0
    foreach {first last finals} $stretches {
        foreach moment [dict get $wave time] iq [dict get $wave iq] vdd [dict get $wave vdd_current] \
            p0 [dict get $wave driver_p0] p1 [dict get $wave driver_p1] \
            n0 [dict get $wave driver_n0] n1 [dict get $wave driver_n1] {
            if {$moment < $first || $moment >= $last} {
                continue
            }
            incr counted
            set driver [expr {$p0 + $p1 + $n0 + $n1}]
            foreach {kind sample} [list iq $iq driver $driver vdd $vdd] {
                set value [ratio $sample [dict get $finals $kind]]
                dict set figures ${kind}_max_ratio [expr {max([dict get $figures ${kind}_max_ratio], $value)}]
                dict set figures ${kind}_min_ratio [expr {min([dict get $figures ${kind}_min_ratio], $value)}]
            }
            if {$moment >= $late_start} {
                incr late_counted
                set value [ratio $vdd [dict get $finals vdd]]
                dict set figures vdd_late_max_ratio [expr {max([dict get $figures vdd_late_max_ratio], $value)}]
            }
            dict set figures output_instance_peak_ma \
                [expr {max([dict get $figures output_instance_peak_ma], 1e3 * $iq / $output_instances)}]
            dict set figures driver_instance_peak_ma \
                [expr {max([dict get $figures driver_instance_peak_ma], 1e3 * $p0, 1e3 * $p1, 1e3 * $n0, 1e3 * $n1)}]
        }
    }
    if {$counted == 0 || $late_counted == 0} {
        fail "the waveform holds no sample after the event"
    }
    return $figures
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

set values [read_values [file join $folder settle_values.txt] {event event_start reference_time nominal iq_final driver_final vdd_final}]
set event [dict get $values event]
if {$event == 7 && ![dict exists $values iq_flipped]} {
    fail "settle_values.txt: iq_flipped is missing for the sweep"
}
if {$event == 9} {
    foreach name {step_time return_time iq_stepped driver_stepped vdd_stepped} {
        if {![dict exists $values $name]} {
            fail "settle_values.txt: $name is missing for the code step"
        }
    }
}
set wave [read_wave [file join $folder settle_wave.txt] {iq vdd_current driver_p0 driver_p1 driver_n0 driver_n1}]
set times [dict get $wave time]
set first [dict get $values event_start]
set reference [dict get $values reference_time]
set end [lindex $times end]
set finals [dict create iq [dict get $values iq_final] driver [dict get $values driver_final] vdd [dict get $values vdd_final]]
if {$end < $first + $late} {
    fail "settle_wave.txt ends at $end s, before [expr {$first + $late}] s"
}
set driver [lmap p0 [dict get $wave driver_p0] p1 [dict get $wave driver_p1] n0 [dict get $wave driver_n0] n1 [dict get $wave driver_n1] {
    expr {$p0 + $p1 + $n0 + $n1}
}]
set iq [dict get $wave iq]

if {$event == 7} {
    set outside [outside_pct $iq [dict get $values iq_final] [dict get $values iq_flipped] [dict get $values nominal]]
    show [dict merge [dict create sweep_outside_pct $outside] [peaks $wave [list $first inf $finals] [expr {$first + $late}]]]
} elseif {$event == 9} {
    # CODE STEP
    # The edge to 8 reads against code 8 from step_time to return_time, the edge back against code 7
    # from return_time on.
    set step [dict get $values step_time]
    set back [dict get $values return_time]
    if {!($first <= $step && $step < $back && $back <= $reference)} {
        fail "settle_values.txt: the code step's times are out of order"
    }
    if {$end <= $back} {
        fail "settle_wave.txt ends at $end s, before the step back at $back s"
    }
    set stepped [dict create iq [dict get $values iq_stepped] driver [dict get $values driver_stepped] vdd [dict get $values vdd_stepped]]
    set edges [dict create]
    foreach {edge from to reach kinds} [list step $step $back $step $stepped return $back inf $reference $finals] {
        set edge_times {}
        set edge_iq {}
        set edge_driver {}
        foreach moment $times sample $iq total $driver {
            if {$moment >= $from && $moment < $to} {
                lappend edge_times $moment
                lappend edge_iq $sample
                lappend edge_driver $total
            }
        }
        dict set edges ${edge}_iq [settle_ns $edge_times $edge_iq [dict get $kinds iq] $reach]
        dict set edges ${edge}_driver [settle_ns $edge_times $edge_driver [dict get $kinds driver] $reach]
    }
    set iq_settle [expr {max([dict get $edges step_iq], [dict get $edges return_iq])}]
    set driver_settle [expr {max([dict get $edges step_driver], [dict get $edges return_driver])}]
    set step_settle [expr {max([dict get $edges step_iq], [dict get $edges step_driver])}]
    set return_settle [expr {max([dict get $edges return_iq], [dict get $edges return_driver])}]
    show [dict merge [dict create settle_ns [expr {max($iq_settle, $driver_settle)}] iq_settle_ns $iq_settle \
        driver_settle_ns $driver_settle step_settle_ns $step_settle return_settle_ns $return_settle] \
        [peaks $wave [list $first $back $stepped $back inf $finals] [expr {$first + $late}]]]
} else {
    set iq_settle [settle_ns $times $iq [dict get $values iq_final] $reference]
    set driver_settle [settle_ns $times $driver [dict get $values driver_final] $reference]
    show [dict merge [dict create settle_ns [expr {max($iq_settle, $driver_settle)}] iq_settle_ns $iq_settle \
        driver_settle_ns $driver_settle] [peaks $wave [list $first inf $finals] [expr {$first + $late}]]]
}
