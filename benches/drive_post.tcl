set columns {step pin_dbm pout_dbm ios_ma pdc_mw vce_peak_v vcb_peak_v ie_peak_ma
    driver_vce_peak_v driver_vcb_peak_v driver_ic_peak_ma}
set step1_limit_db 0.05

source [file join [file dirname [info script]] post_common.tcl]

# READ THE STEP TABLE
proc read_steps {path} {
    global columns
    set lines [lines_of $path]

    set ac {}
    set header {}
    set table [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set where "$path line $line_number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq "ac_gain_db"} {
            if {[llength $words] != 2 || $ac ne ""} {
                fail "$where: expected one 'ac_gain_db VALUE' line"
            }
            set ac [number [lindex $words 1] $where]
        } else {
            table_line step $columns $words $where header table
        }
    }
    if {$ac eq ""} {
        fail "$path has no ac_gain_db"
    }
    if {$header eq "" || [llength [dict get $table step]] < 2} {
        fail "$path has fewer than two steps"
    }
    dict set table ac $ac
    return $table
}

# INTERPOLATION ON THE POUT AXIS
proc at {pouts values target} {
    if {$target < [lindex $pouts 0] || $target > [lindex $pouts end]} {
        fail "the staircase ([lindex $pouts 0] to [lindex $pouts end] dBm) does not bracket $target dBm output"
    }
    for {set k 0} {$k < [llength $pouts] - 1} {incr k} {
        set low [lindex $pouts $k]
        set high [lindex $pouts $k+1]
        if {$target <= $high} {
            set share [expr {($target - $low) / ($high - $low)}]
            return [expr {[lindex $values $k] + $share * ([lindex $values $k+1] - [lindex $values $k])}]
        }
    }
}

# Steps above the target contribute only through the value interpolated at the target.
proc peak_up_to {pouts values target} {
    set peak [at $pouts $values $target]
    foreach pout $pouts value $values {
        if {$pout <= $target && $value > $peak} {
            set peak $value
        }
    }
    return $peak
}

proc pae {table gains pdcs pout} {
    set pouts [dict get $table pout_dbm]
    set pin_dbm [expr {$pout - [at $pouts $gains $pout]}]
    set pdc [at $pouts $pdcs $pout]
    if {$pdc <= 0} {
        fail "DC power $pdc mW at $pout dBm output is not positive"
    }
    return [expr {100 * (pow(10, $pout / 10.0) - pow(10, $pin_dbm / 10.0)) / $pdc}]
}

# FIGURES
set path [input_path drive_post.tcl drive_steps.txt]

set table [read_steps $path]
set ac [dict get $table ac]
set pouts [dict get $table pout_dbm]
set gains {}
foreach pin [dict get $table pin_dbm] pout $pouts {
    lappend gains [expr {$pout - $pin}]
}
foreach previous [lrange $pouts 0 end-1] next [lrange $pouts 1 end] {
    if {$next <= $previous} {
        fail "pout_dbm does not rise strictly ($previous then $next dBm)"
    }
}

# A small-signal step that misses the AC gain is integration error, which would read as compression.
set step1_error [expr {[lindex $gains 0] - $ac}]
if {abs($step1_error) > $step1_limit_db} {
    fail [format "step 1 gain differs from ac_gain_db by %.3f dB, more than %.2f dB" $step1_error $step1_limit_db]
}

set figures [dict create]
dict set figures step1_error_db $step1_error
dict set figures compression_db [expr {$ac - [at $pouts $gains 6]}]
dict set figures gain_deviation_db [expr {max(abs([at $pouts $gains 0] - $ac), abs([at $pouts $gains 3] - $ac))}]
dict set figures pae_pct [pae $table $gains [dict get $table pdc_mw] 6]
dict set figures pae_0dbm_pct [pae $table $gains [dict get $table pdc_mw] 0]
set ios [dict get $table ios_ma]
set ios_full [at $pouts $ios 6]
if {$ios_full <= 0} {
    fail "output-stage current $ios_full mA at 6 dBm output is not positive"
}
dict set figures current_ratio_pct [expr {100 * [at $pouts $ios 0] / $ios_full}]
dict set figures vce_peak_v [peak_up_to $pouts [dict get $table vce_peak_v] 6]
dict set figures vcb_peak_v [peak_up_to $pouts [dict get $table vcb_peak_v] 6]
dict set figures ie_peak_ma [peak_up_to $pouts [dict get $table ie_peak_ma] 6]
foreach name {driver_vce_peak_v driver_vcb_peak_v driver_ic_peak_ma} {
    dict set figures $name [peak_up_to $pouts [dict get $table $name] 6]
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
