set columns {level pin_dbm pout_dbm vce_peak_v vcb_peak_v ie_peak_ma driver_vce_peak_v driver_vcb_peak_v
    driver_ic_peak_ma vdd_before_ma vdd_window_ma vcc_before_ma vcc_window_ma}
set settled_pct 1.0

# STRESS RULES
# Column, limit, unit and what it bounds. 1.8 V is the specification's VCE bound and 3.8 V the least
# BVcbo. ICMAX (3.5 mA an emitter) names no averaging, so it holds on the peak, five times over for a
# driver device of five emitters.
set rules {
    vce_peak_v        1.8  V  {output pair VCE}
    vcb_peak_v        3.8  V  {output pair VCB}
    ie_peak_ma        3.5  mA {output instance current}
    driver_vce_peak_v 1.8  V  {driver VCE}
    driver_vcb_peak_v 3.8  V  {driver VCB}
    driver_ic_peak_ma 17.5 mA {driver device current}
}

source [file join [file dirname [info script]] post_common.tcl]

# READ THE LEVEL TABLE
proc read_levels {path} {
    global columns
    set header {}
    set table [dict create]
    set line_number 0
    foreach line [lines_of $path] {
        incr line_number
        set where "$path line $line_number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        table_line level $columns $words $where header table
    }
    if {$header eq "" || [llength [dict get $table level]] < 2} {
        fail "$path has fewer than two levels"
    }
    foreach previous [lrange [dict get $table pin_dbm] 0 end-1] next [lrange [dict get $table pin_dbm] 1 end] {
        if {$next <= $previous} {
            fail "pin_dbm does not rise strictly ($previous then $next dBm)"
        }
    }
    return $table
}

# SETTLING
# Change of a supply current from the 24 periods ending 5 ns before the window to the window, in
# percent of the window's, the larger of vdd and vcc_pa.
proc drift_pct {before window where} {
    if {$window == 0} {
        fail "$where: a window average of zero has no drift"
    }
    return [expr {100 * abs($window - $before) / abs($window)}]
}

# MAIN
set path [input_path rating_post.tcl rating_levels.txt]

set table [read_levels $path]
set count [llength [dict get $table level]]

set drifts {}
for {set k 0} {$k < $count} {incr k} {
    set pin [lindex [dict get $table pin_dbm] $k]
    set where "level [expr {$k + 1}] ($pin dBm)"
    set vdd [drift_pct [lindex [dict get $table vdd_before_ma] $k] [lindex [dict get $table vdd_window_ma] $k] $where]
    set vcc [drift_pct [lindex [dict get $table vcc_before_ma] $k] [lindex [dict get $table vcc_window_ma] $k] $where]
    set drift [expr {max($vdd, $vcc)}]
    if {$drift > $settled_pct} {
        fail [format "%s has not settled: the supply currents moved %.2f%% in the 5 ns before its window, more than %.1f%%" \
            $where $drift $settled_pct]
    }
    lappend drifts $drift
}

# Each level with the rules it breaks.
set broken {}
for {set k 0} {$k < $count} {incr k} {
    set breaks {}
    foreach {name limit unit label} $rules {
        set value [lindex [dict get $table $name] $k]
        if {$value > $limit} {
            lappend breaks [format "%s %.3g %s against %g %s" $label $value $unit $limit $unit]
        }
    }
    lappend broken $breaks
}

puts "level pin_dbm pout_dbm | vce_v vcb_v ie_ma | driver_vce_v driver_vcb_v driver_ic_ma | drift_pct | breaks"
for {set k 0} {$k < $count} {incr k} {
    set row [list [expr {$k + 1}] [lindex [dict get $table pin_dbm] $k] [lindex [dict get $table pout_dbm] $k]]
    foreach {name limit unit label} $rules {
        lappend row [lindex [dict get $table $name] $k]
    }
    lappend row [lindex $drifts $k]
    set breaks [lindex $broken $k]
    puts [format "%d %.2f %.2f | %.3f %.3f %.3f | %.3f %.3f %.2f | %.3f | %s" {*}$row \
        [expr {[llength $breaks] ? [join $breaks {, }] : "none"}]]
}

# RATING
# The highest level at which it and every level below hold every rule.
set rated -1
for {set k 0} {$k < $count} {incr k} {
    if {[llength [lindex $broken $k]]} {
        break
    }
    set rated $k
}
if {$rated < 0} {
    fail "the lowest level, [lindex [dict get $table pin_dbm] 0] dBm, already breaks [join [lindex $broken 0] {, }]"
}
if {$rated == $count - 1} {
    puts "Every level holds every rule, so the rating is at least the highest level."
} else {
    puts "The next level up breaks [join [lindex $broken $rated+1] {, }]."
}
puts [format "rated_pin_dbm = %.6g" [lindex [dict get $table pin_dbm] $rated]]
puts [format "rated_pout_dbm = %.6g" [lindex [dict get $table pout_dbm] $rated]]
puts [format "every_level_holds = %d" [expr {$rated == $count - 1}]]
puts [format "drift_max_pct = %.6g" [tcl::mathfunc::max {*}$drifts]]
