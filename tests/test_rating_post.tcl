package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $base rating_post_[pid]]
file mkdir $work
configure -tmpdir $work
set script [file join $root benches rating_post.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory rating_post_scratch]

source [file join $root tests post_helpers.tcl]

# A copy of rating_holds.txt with one field of level 4 set to value. Fields count from 0 (level).
proc level4 {field value} {
    return [variant rating_holds.txt level4_${field}_$value.txt [list text [format {
        set lines [split $text \n]
        set words [regexp -all -inline {\S+} [lindex $lines 4]]
        return [join [lreplace $lines 4 4 [join [lreplace $words %d %d %s]]] \n]
    } $field $field $value]]]
}

# Figures only, from the lines of the form 'name = value'.
proc rating {out} {
    set found [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc verdict {out} {
    return [lindex [regexp -inline -line {^(?:The next level up breaks|Every level holds).*$} $out] 0]
}

# KNOWN ANSWER
# Level 4 (-18 dBm) has the driver's VCE at 1.95 V, so the rating is level 3 at -22 dBm and 6.10 dBm
# out. The largest drift is level 5's vcc_pa, 12.10 mA before against 12.00 in the window, 0.1 / 12.
test known-1 {known table} -body {
    lassign [post [case rating_known.txt]] code out err
    list $code $err [compare [rating $out] {
        rated_pin_dbm -22 rated_pout_dbm 6.1 every_level_holds 0 drift_max_pct 0.833333
    } 1e-6] [verdict $out]
} -result {0 {} {} {The next level up breaks driver VCE 1.95 V against 1.8 V.}}

test known-2 {every level's line printed} -body {
    lassign [post [case rating_known.txt]] code out err
    list [llength [regexp -all -inline -line {^[1-6] -} $out]] \
        [lindex [regexp -inline -line {^6 .*$} $out] 0]
} -result {6 {6 -2.00 15.00 | 2.400 1.900 8.300 | 3.200 2.300 32.00 | 0.602 | output pair VCE 2.4 V against 1.8 V, output instance current 8.3 mA against 3.5 mA, driver VCE 3.2 V against 1.8 V, driver device current 32 mA against 17.5 mA}}

test known-3 {every level holds} -body {
    lassign [post [case rating_holds.txt]] code out err
    list $code [compare [rating $out] {rated_pin_dbm -20 rated_pout_dbm 7.4 every_level_holds 1 drift_max_pct 0.636943} 1e-6] \
        [verdict $out]
} -result {0 {} {Every level holds every rule, so the rating is at least the highest level.}}

test known-4 {file from SIGNOFF_DIR} -body {
    set folder [makeDirectory rating_post_signoff_dir]
    file copy -force [case rating_known.txt] [file join $folder rating_levels.txt]
    set env(SIGNOFF_DIR) $folder
    lassign [post] code out err
    unset env(SIGNOFF_DIR)
    list $code [compare [rating $out] {rated_pin_dbm -22} 1e-6]
} -result {0 {}}

# EACH RULE
# Level 4 of rating_holds.txt at a limit holds, just above it breaks. A value between 1.8 and 3.8 V
# holds on VCB and breaks on VCE, and 4 mA holds on the driver and breaks on an output instance, so
# a limit swapped between two columns, or an instance taken for a driver device, is caught.
foreach {field value holds message} {
    3 1.80 1 {}
    3 1.81 0 {output pair VCE 1.81 V against 1.8 V}
    4 2.00 1 {}
    4 3.80 1 {}
    4 3.81 0 {output pair VCB 3.81 V against 3.8 V}
    5 3.50 1 {}
    5 1.76 1 {}
    5 3.51 0 {output instance current 3.51 mA against 3.5 mA}
    5 4.00 0 {output instance current 4 mA against 3.5 mA}
    6 1.80 1 {}
    6 2.00 0 {driver VCE 2 V against 1.8 V}
    7 2.00 1 {}
    7 3.81 0 {driver VCB 3.81 V against 3.8 V}
    8 4.00 1 {}
    8 17.50 1 {}
    8 17.60 0 {driver device current 17.6 mA against 17.5 mA}
} {
    test rule-$field-$value "field $field at $value" -body {
        lassign [post [level4 $field $value]] code out err
        set found [rating $out]
        list $code [dict get $found rated_pin_dbm] [dict get $found every_level_holds] [verdict $out]
    } -result [list 0 [expr {$holds ? -20 : -22}] $holds \
        [expr {$holds ? "Every level holds every rule, so the rating is at least the highest level." : "The next level up breaks $message."}]]
}

# ORDER
# A level that breaks a rule ends the rating even where a higher level holds again.
test order-1 {a break at level 2 with levels 3 and 4 holding} -body {
    set path [variant rating_holds.txt early_break.txt {text {string map {"2 -26 2.80 1.35" "2 -26 2.80 1.85"} $text}}]
    lassign [post $path] code out err
    list $code [compare [rating $out] {rated_pin_dbm -30 every_level_holds 0} 1e-6] [verdict $out]
} -result {0 {} {The next level up breaks output pair VCE 1.85 V against 1.8 V.}}

test order-2 {two rules broken at the next level, both named in column order} -body {
    lassign [post [variant rating_holds.txt two_breaks.txt {text {
        string map {"4 -20 7.40 1.70 0.90 2.90 1.78 1.05 11.00" "4 -20 7.40 1.70 0.90 3.60 1.78 1.05 18.00"} $text}}]] code out err
    list $code [verdict $out]
} -result {0 {The next level up breaks output instance current 3.6 mA against 3.5 mA, driver device current 18 mA against 17.5 mA.}}

# The drift is the larger of vdd and vcc_pa, whichever way each moves.
test order-3 {largest drift from vdd rising, from vdd falling, from vcc_pa rising} -body {
    set rising [variant rating_holds.txt vdd_rising.txt {text {string map {"25.00 25.05 8.50 8.52" "24.80 25.00 8.50 8.52"} $text}}]
    set falling [variant rating_holds.txt vdd_falling.txt {text {string map {"25.00 25.05 8.50 8.52" "25.20 25.00 8.50 8.52"} $text}}]
    set vcc [variant rating_holds.txt vcc_rising.txt {text {string map {"25.00 25.05 8.50 8.52" "25.00 25.05 8.44 8.52"} $text}}]
    lmap path [list $rising $falling $vcc] {
        lassign [post $path] code out err
        list $code [dict get [rating $out] drift_max_pct]
    }
} -result {{0 0.8} {0 0.8} {0 0.938967}}

# FAILURES
test fail-1 {a level that has not settled} -body {
    failure [post [variant rating_holds.txt unsettled.txt {text {string map {"25.00 25.05 8.50 8.52" "25.00 25.05 8.40 8.52"} $text}}]]
} -result {level 4 (-20.0 dBm) has not settled: the supply currents moved 1.41% in the 5 ns before its window, more than 1.0%}

test fail-2 {the lowest level already breaks a rule} -body {
    lassign [post [variant rating_holds.txt low_break.txt {text {string map {"1 -30 -1.20 1.20 0.40 0.90 1.30" "1 -30 -1.20 1.20 0.40 0.90 1.90"} $text}}]] code out err
    list $code $err
} -result {1 {Error: the lowest level, -30.0 dBm, already breaks driver VCE 1.9 V against 1.8 V
}}

test fail-3 {missing file} -body {
    failure [post [case rating_nothing_here.txt]]
} -result "[case rating_nothing_here.txt] is missing"

test fail-4 {missing columns} -body {
    lmap {field name} {5 ie_peak_ma 8 driver_ic_peak_ma 12 vcc_window_ma} {
        failure [post [variant rating_known.txt no_$name.txt [list text [format {
            set lines {}
            foreach line [split $text \n] {
                set words [regexp -all -inline {\S+} $line]
                lappend lines [join [lreplace $words %d %d]]
            }
            return [join $lines \n]
        } $field $field]]]]
    }
} -match glob -result {{* line 1: the column ie_peak_ma is missing} {* line 1: the column driver_ic_peak_ma is missing} {* line 1: the column vcc_window_ma is missing}}

test fail-5 {garbled numbers} -body {
    list [failure [post [variant rating_known.txt garbled_vce.txt {text {string map {" 1.75 1.10" " 1,75 1.10"} $text}}]]] \
        [failure [post [variant rating_known.txt garbled_ic.txt {text {string map {" 9.80 " " nan "} $text}}]]] \
        [failure [post [variant rating_known.txt garbled_vdd.txt {text {string map {" 33.20 " " 1e400 "} $text}}]]]
} -match glob -result {{* line 5: '1,75' is not a number} {* line 4: 'nan' is not a number} {* line 7: '1e400' is not finite}}

test fail-6 {short row} -body {
    failure [post [variant rating_known.txt short.txt {text {string map {" 1.72 0.95 9.80" " 1.72 9.80"} $text}}]]
} -match glob -result {* line 4: 12 fields, the header has 13: *}

test fail-7 {levels out of sequence} -body {
    failure [post [variant rating_known.txt sequence.txt {text {string map {"\n4 -18" "\n5 -18"} $text}}]]
} -match glob -result {* line 5: level '5' out of sequence}

test fail-8 {input power not rising} -body {
    failure [post [variant rating_known.txt flat.txt {text {string map {"4 -18 9.00" "4 -22 9.00"} $text}}]]
} -result {pin_dbm does not rise strictly (-22.0 then -22.0 dBm)}

test fail-9 {one level only} -body {
    failure [post [variant rating_known.txt one.txt {text {join [lrange [split $text \n] 0 1] \n}}]]
} -match glob -result {* has fewer than two levels}

test fail-10 {empty file} -body {
    failure [post [variant rating_known.txt empty.txt {text {return ""}}]]
} -match glob -result {* has fewer than two levels}

test fail-11 {a window current of zero} -body {
    failure [post [variant rating_known.txt zero.txt {text {string map {"24.10 24.12" "24.10 0"} $text}}]]
} -result {level 2 (-26.0 dBm): a window average of zero has no drift}

test fail-12 {a row before the header} -body {
    failure [post [variant rating_known.txt no_header.txt {text {join [lrange [split $text \n] 1 end] \n}}]]
} -match glob -result {* line 1: a line before the header: *}

test fail-13 {no file and no SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    failure [post]
} -result {SIGNOFF_DIR is not set and no file was given}

set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
if {$failed > 0 || $total == 0} {
    exit 1
}
