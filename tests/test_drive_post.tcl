package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $base drive_post_[pid]]
file mkdir $work
configure -tmpdir $work
set script [file join $root benches drive_post.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory drive_post_scratch]

source [file join $root tests post_helpers.tcl]


# KNOWN ANSWER
# Gains by step are 15.80 15.90 15.70 15.50 15.10 14.90 14.30 dB against 15.83 dB AC gain.
# 0, 3 and 6 dBm fall midway between steps 2-3, 4-5 and 6-7, so gain there is 15.80, 15.30
# and 14.60 dB. PAE at 6 dBm is (10^0.6 - 10^-0.86) / 35.0 = 10.9801%, at 0 dBm
# (1 - 10^-1.58) / 31.0 = 3.14096%. The current ratio is 6.5 / 14.0. Both peaks come from
# the midpoint at 6 dBm, (1.45 + 1.70) / 2 and (0.65 + 0.80) / 2, and so does the emitter
# current peak, (1.90 + 2.60) / 2. The driver's peaks are (1.66 + 2.10) / 2, (0.73 + 1.05) / 2
# and (9.80 + 13.40) / 2.
test known-1 {known table} -body {
    lassign [post [case drive_known.txt]] code out err
    list $code $err [lsort [dict keys [figures $out]]] [compare [figures $out] {
        step1_error_db -0.03 compression_db 1.23 gain_deviation_db 0.53 pae_pct 10.9801
        pae_0dbm_pct 3.14096 current_ratio_pct 46.4286 vce_peak_v 1.575 vcb_peak_v 0.725
        ie_peak_ma 2.25 driver_vce_peak_v 1.88 driver_vcb_peak_v 0.89 driver_ic_peak_ma 11.6
    } 2e-4]
} -result {0 {} {compression_db current_ratio_pct driver_ic_peak_ma driver_vcb_peak_v driver_vce_peak_v gain_deviation_db ie_peak_ma pae_0dbm_pct pae_pct step1_error_db vcb_peak_v vce_peak_v} {}}

test known-2 {file from SIGNOFF_DIR} -body {
    set folder [makeDirectory drive_post_signoff_dir]
    file copy -force [case drive_known.txt] [file join $folder drive_steps.txt]
    set env(SIGNOFF_DIR) $folder
    lassign [post] code out err
    unset env(SIGNOFF_DIR)
    list $code [compare [figures $out] {compression_db 1.23 pae_pct 10.9801} 2e-4]
} -result {0 {}}

# Gain 16.30 dB at 0 dBm (expansion, 0.47 dB) and 15.70 dB at 3 dBm (0.13 dB).
test known-3 {gain deviation larger at 0 dBm, above AC gain} -body {
    lassign [post [case drive_expansion.txt]] code out err
    list $code [compare [figures $out] {gain_deviation_db 0.47 compression_db 1.23 pae_0dbm_pct 3.15019} 2e-4]
} -result {0 {}}

# Gain 15.43 dB at 0 dBm (0.40 dB below) and 15.93 dB at 3 dBm (0.10 dB above).
test known-4 {gain deviation larger at 0 dBm, below AC gain} -body {
    lassign [post [case drive_dip.txt]] code out err
    list $code [compare [figures $out] {gain_deviation_db 0.40 compression_db 1.23 pae_0dbm_pct 3.13341} 2e-4]
} -result {0 {}}

test known-5 {first step within 0.05 dB passes} -body {
    set path [variant drive_known.txt step1_close.txt {text {string map {"1 -19.80 -4.00" "1 -19.87 -4.00"} $text}}]
    lassign [post $path] code out err
    list $code [compare [figures $out] {step1_error_db 0.04} 2e-4]
} -result {0 {}}

# PEAKS
# Steps 6 and 7 are at 5.90 and 7.90 dBm, so the value at 6 dBm is v6 + 0.05 (v7 - v6).
test peak-1 {vce and emitter current largest early, larger values above 6 dBm ignored, vcb largest at the last step below} -body {
    lassign [post [case drive_peak_early.txt]] code out err
    list $code [compare [figures $out] {vce_peak_v 1.62 vcb_peak_v 0.95 ie_peak_ma 2.30} 1e-6]
} -result {0 {}}

test peak-2 {vce and emitter current largest at the last step below, vcb largest early, larger vcb above 6 dBm ignored} -body {
    lassign [post [case drive_peak_late.txt]] code out err
    list $code [compare [figures $out] {vce_peak_v 1.66 vcb_peak_v 0.88 ie_peak_ma 2.20} 1e-6]
} -result {0 {}}

# The driver's columns in the same two files, with the orders turned round: VCE and current largest
# early in the first and VCB at the last step below, the reverse in the second, where the current
# is largest at 6 dBm itself, 10.00 + 0.05 (30.00 - 10.00).
test peak-3 {driver vce and current largest early, vcb largest at the last step below} -body {
    lassign [post [case drive_peak_early.txt]] code out err
    list $code [compare [figures $out] {driver_vce_peak_v 1.95 driver_vcb_peak_v 1.10 driver_ic_peak_ma 12.5} 1e-6]
} -result {0 {}}

test peak-4 {driver vce largest at the last step below, vcb largest early, current largest at 6 dBm} -body {
    lassign [post [case drive_peak_late.txt]] code out err
    list $code [compare [figures $out] {driver_vce_peak_v 1.70 driver_vcb_peak_v 1.30 driver_ic_peak_ma 11.0} 1e-6]
} -result {0 {}}

# Columns are read by name, so a file with the driver's VCE and VCB columns swapped in the header and
# in every row gives the same figures.
test peak-5 {columns read by name} -body {
    set path [variant drive_known.txt swapped.txt {text {
        regsub -all -line {^(step.*) (\S+) (\S+) (\S+)$} $text {\1 \3 \2 \4} text
        regsub -all -line {^([0-9].*) (\S+) (\S+) (\S+)$} $text {\1 \3 \2 \4} text
        return $text
    }}]
    lassign [post $path] code out err
    list $code [compare [figures $out] {driver_vce_peak_v 1.88 driver_vcb_peak_v 0.89 driver_ic_peak_ma 11.6} 2e-4]
} -result {0 {}}

# FAILURES
test fail-1 {staircase stops below 6 dBm} -body {
    failure [post [case drive_short.txt]]
} -result {the staircase (-4.0 to 5.5 dBm) does not bracket 6 dBm output}

test fail-2 {staircase starts above 0 dBm} -body {
    failure [post [case drive_no_zero.txt]]
} -result {the staircase (0.5 to 7.0 dBm) does not bracket 0 dBm output}

test fail-3 {missing file} -body {
    failure [post [case drive_nothing_here.txt]]
} -result "[case drive_nothing_here.txt] is missing"

test fail-4 {garbled number} -body {
    failure [post [case drive_garbled.txt]]
} -result "[case drive_garbled.txt] line 6: '32.O0' is not a number"

test fail-5 {first step 0.1 dB below AC gain} -body {
    failure [post [case drive_step1_off.txt]]
} -result {step 1 gain differs from ac_gain_db by -0.100 dB, more than 0.05 dB}

test fail-6 {first step 0.1 dB above AC gain} -body {
    failure [post [variant drive_known.txt step1_high.txt {text {string map {"1 -19.80 -4.00" "1 -19.93 -4.00"} $text}}]]
} -result {step 1 gain differs from ac_gain_db by 0.100 dB, more than 0.05 dB}

test fail-7 {no ac_gain_db} -body {
    failure [post [variant drive_known.txt no_ac.txt {text {regsub {ac_gain_db 15.83\n} $text {}}}]]
} -match glob -result {* has no ac_gain_db}

test fail-8 {missing column} -body {
    failure [post [variant drive_known.txt no_driver_ic.txt {text {regsub -all -line {^((?:step|[0-9]).*) \S+$} $text {\1}}}]]
} -match glob -result {* line 2: the column driver_ic_peak_ma is missing}

# The emitter current dropped from the header and from every row.
test fail-16 {missing emitter current column} -body {
    failure [post [variant drive_known.txt no_ie.txt {text {regsub -all -line {^((?:step|[0-9])(?: \S+){6}) \S+} $text {\1}}}]]
} -match glob -result {* line 2: the column ie_peak_ma is missing}

test fail-17 {missing driver vce and vcb columns} -body {
    list [failure [post [variant drive_known.txt no_driver_vce.txt {text {
        regsub -all -line {^((?:step|[0-9])(?: \S+){7}) \S+} $text {\1}}}]]] \
        [failure [post [variant drive_known.txt no_driver_vcb.txt {text {
        regsub -all -line {^((?:step|[0-9])(?: \S+){8}) \S+} $text {\1}}}]]]
} -match glob -result {{* line 2: the column driver_vce_peak_v is missing} {* line 2: the column driver_vcb_peak_v is missing}}

test fail-18 {garbled driver columns} -body {
    list [failure [post [variant drive_known.txt driver_vce_garbled.txt {text {string map {" 1.66 0.73 9.80" " 1.66V 0.73 9.80"} $text}}]]] \
        [failure [post [variant drive_known.txt driver_vcb_garbled.txt {text {string map {" 0.64 8.20" " -- 8.20"} $text}}]]] \
        [failure [post [variant drive_known.txt driver_ic_garbled.txt {text {string map {" 13.40" " 13.4.0"} $text}}]]]
} -match glob -result {{* line 8: '1.66V' is not a number} {* line 7: '--' is not a number} {* line 9: '13.4.0' is not a number}}

test fail-19 {driver value missing from one row} -body {
    failure [post [variant drive_known.txt driver_short.txt {text {string map {" 0.57 6.90" " 6.90"} $text}}]]
} -match glob -result {* line 6: 10 fields, the header has 11: *}

test fail-15 {garbled emitter current} -body {
    failure [post [variant drive_known.txt ie_garbled.txt {text {string map {" 0.65 1.90" " 0.65 1,90"} $text}}]]
} -match glob -result {* line 8: '1,90' is not a number}

test fail-9 {not a finite number} -body {
    list [failure [post [variant drive_known.txt nan.txt {text {string map {" 1.35 " " nan "} $text}}]]] \
        [failure [post [variant drive_known.txt inf.txt {text {string map {" 1.35 " " inf "} $text}}]]] \
        [failure [post [variant drive_known.txt huge.txt {text {string map {" 1.35 " " 1e400 "} $text}}]]]
} -match glob -result {{* line 7: 'nan' is not a number} {* line 7: 'inf' is not a number} {* line 7: '1e400' is not finite}}

test fail-10 {short row} -body {
    failure [post [variant drive_known.txt short_row.txt {text {string map {" 12.00 34.00 1.45 0.65 1.90" " 12.00 34.00 1.45 0.65"} $text}}]]
} -match glob -result {* line 8: 10 fields, the header has 11: *}

test fail-11 {pout not rising} -body {
    failure [post [variant drive_known.txt flat.txt {text {string map {"4 -13.50 2.00" "4 -13.50 1.00"} $text}}]]
} -result {pout_dbm does not rise strictly (1.0 then 1.0 dBm)}

test fail-12 {empty file} -body {
    failure [post [variant drive_known.txt empty.txt {text {return ""}}]]
} -match glob -result {* has no ac_gain_db}

test fail-13 {steps out of sequence} -body {
    failure [post [variant drive_known.txt sequence.txt {text {string map {"\n5 -11.10" "\n6 -11.10"} $text}}]]
} -match glob -result {* line 7: step '6' out of sequence}

test fail-14 {no file and no SIGNOFF_DIR} -body {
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
