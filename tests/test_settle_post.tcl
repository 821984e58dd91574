package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $base settle_post_[pid]]
file mkdir $work
configure -tmpdir $work
set script [file join $root benches settle_post.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory settle_post_scratch]
set counter 0

source [file join $root tests post_helpers.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A run folder with the values file and a waveform sampled every 10 ps from 0 to stop, each column
# given as an expression of the time after the reference, x in ns (negative before it), or of the
# time itself, t in ns. driver is the four devices' sum, split equally unless columns names a device;
# vdd_current stays at 18.6 mA unless columns names it.
proc run_folder {values iq driver stop {columns {}}} {
    global counter
    set folder [makeDirectory run[incr counter]]
    write [file join $folder settle_values.txt] $values
    set reference [lindex [regexp -inline {reference_time (\S+)} $values] 1]
    set names {iq vdd_current driver_p0 driver_p1 driver_n0 driver_n1}
    set given [dict merge [dict create iq $iq vdd_current 18.6e-3 driver_p0 "($driver) / 4" \
        driver_p1 "($driver) / 4" driver_n0 "($driver) / 4" driver_n1 "($driver) / 4"] $columns]
    set lambdas [lmap name $names {list {x t} [list expr [dict get $given $name]]}]
    set rows [list [join [list time {*}$names]]]
    for {set index 0} {$index <= round($stop / 10e-12)} {incr index} {
        set moment [expr {$index * 10e-12}]
        set x [expr {1e9 * ($moment - $reference)}]
        set t [expr {1e9 * $moment}]
        set row [list [format %.7e $moment]]
        foreach lambda $lambdas {
            lappend row [format %.7e [apply $lambda $x $t]]
        }
        lappend rows [join $row]
    }
    write [file join $folder settle_wave.txt] [join $rows \n]\n
    return $folder
}

set settled [case_text settle_values_enable.txt]

# KNOWN ANSWER
# iq comes up from 30% low with 10 ns and leaves the 5% band at 10 ln 6 = 17.918 ns after the
# reference; the driver comes down from 40% high with 5 ns and leaves it at 5 ln 8 = 10.397 ns.
# Before the reference both sit far outside, which must not count.
test known-1 {iq slower, from below} -body {
    set folder [run_folder $settled \
        {$x < 0 ? 0 : 5.8e-3 * (1 - 0.3 * exp(-$x / 10))} \
        {$x < 0 ? 0 : 16.6e-3 * (1 + 0.4 * exp(-$x / 5))} 120e-9]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] {settle_ns 17.918 iq_settle_ns 17.918 driver_settle_ns 10.397} 0.015]
} -result {0 {} {}}

test known-2 {driver slower, from below, iq from above} -body {
    set folder [run_folder $settled \
        {$x < 0 ? 0 : 5.8e-3 * (1 + 0.4 * exp(-$x / 5))} \
        {$x < 0 ? 0 : 16.6e-3 * (1 - 0.3 * exp(-$x / 10))} 120e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {settle_ns 17.918 iq_settle_ns 10.397 driver_settle_ns 17.918} 0.015]
} -result {0 {}}

test known-3 {outside at the end reads the end} -body {
    set folder [run_folder $settled {5.8e-3 * 0.9} {16.6e-3} 70e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {settle_ns 50 iq_settle_ns 50 driver_settle_ns 0} 1e-6]
} -result {0 {}}

test known-4 {settled from the reference on} -body {
    set folder [run_folder $settled {$x < 0 ? 3e-3 : 5.8e-3 * 1.02} {$x < 0 ? 0 : 16.6e-3 * 0.97} 70e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {settle_ns 0 iq_settle_ns 0 driver_settle_ns 0} 1e-9]
} -result {0 {}}

test known-5 {folder from SIGNOFF_DIR} -body {
    set folder [run_folder $settled {5.8e-3 * (1 - 0.3 * exp(-max($x, 0) / 10))} {16.6e-3} 120e-9]
    set env(SIGNOFF_DIR) $folder
    lassign [post] code out err
    unset env(SIGNOFF_DIR)
    list $code [compare [figures $out] {settle_ns 17.918} 0.015]
} -result {0 {}}

# SWEEP
# Codes at 5.8 and 7.4 mA. A peak of 7.45 mA or a dip to 5.75 mA is 0.05 mA outside, 0.84459% of
# 5.92 mA, whichever code is the settled one.
set sweep_up [case_text settle_values_sweep_up.txt]
set sweep_down [case_text settle_values_sweep_down.txt]
set ramp {$x < 0 ? 5.8e-3 : $x < 100 ? 5.8e-3 + 1.6e-5 * $x : 7.4e-3}

test sweep-1 {peak above the higher code} -body {
    set folder [run_folder $sweep_up "abs(\$x - 100) < 0.005 ? 7.45e-3 : $ramp" {16.6e-3} 200e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {sweep_outside_pct 0.84459} 1e-4]
} -result {0 {}}

test sweep-2 {dip below the lower code, codes the other way round} -body {
    set folder [run_folder $sweep_down "abs(\$x - 50) < 0.005 ? 5.75e-3 : $ramp" {16.6e-3} 200e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {sweep_outside_pct 0.84459} 1e-4]
} -result {0 {}}

test sweep-3 {inside the range} -body {
    set folder [run_folder $sweep_up $ramp {16.6e-3} 200e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {sweep_outside_pct 0} 1e-9]
} -result {0 {}}

# DRIFT
# vdd moves from 30.3 to 30 mA (1%), vcc_pa from 39.8 to 40 mA (0.5%), and the other way round.
proc drift_folder {text} {
    global counter
    set folder [makeDirectory drift[incr counter]]
    write [file join $folder top_drift.txt] $text
    return $folder
}

test drift-1 {vdd moves more} -body {
    lassign [post --drift [drift_folder "vdd_before 30.3e-3\nvdd_window 30e-3\nvcc_before 39.8e-3\nvcc_window 40e-3\n"]] code out err
    list $code [compare [figures $out] {vdd_drift_pct 1 vcc_drift_pct 0.5 bias_drift_pct 1} 1e-6]
} -result {0 {}}

test drift-2 {vcc_pa moves more} -body {
    lassign [post --drift [drift_folder "vdd_before 29.85e-3\nvdd_window 30e-3\nvcc_before 40.4e-3\nvcc_window 40e-3\n"]] code out err
    list $code [compare [figures $out] {vdd_drift_pct 0.5 vcc_drift_pct 1 bias_drift_pct 1} 1e-6]
} -result {0 {}}

# PEAKS
# Event start 15 ns, reference 20 ns, so x = -5 is the event and x = 5 the late start. Before the
# event every current sits far off, which must not count (half a sample before it, so that rounding
# of the sample times cannot move a sample across). iq peaks at 1.3 and dips to 0.6 of its
# 5.8 mA, so an output instance peaks at 5.8 * 1.3 / 20 = 0.377 mA. One driver device steps to 12 mA
# and another to 9 mA, so the sum reaches (16.6 - 4.15 + 12) / 16.6 = 1.472892, and one dips by
# 8.3 mA to 0.5. vdd reaches 3 times at x = 4 (9 ns after the event, not late), 1.5 times at x = 5.5
# (late, but not if counted from the reference) and 0.25 at x = 20.
proc pulse {from to height} {
    return "(\$x >= $from && \$x < $to ? $height : 0)"
}
set peak_iq "\$x < -5.005 ? 20e-3 : 5.8e-3 * (1 + [pulse 0 1 0.3] - [pulse 30 31 0.4])"
set peak_vdd "\$x < -5.005 ? 100e-3 : 18.6e-3 * (1 + [pulse 4 4.5 2] + [pulse 5.5 6 0.5] - [pulse 20 21 0.75])"
set peak_expected {iq_max_ratio 1.3 iq_min_ratio 0.6 driver_max_ratio 1.472892 driver_min_ratio 0.5
    vdd_max_ratio 3 vdd_min_ratio 0.25 vdd_late_max_ratio 1.5 output_instance_peak_ma 0.377
    driver_instance_peak_ma 12}

test peak-1 {largest and least from the event on, p0 the larger device} -body {
    set folder [run_folder $settled $peak_iq {16.6e-3} 80e-9 [dict create vdd_current $peak_vdd \
        driver_p0 "\$x < -5.005 ? 30e-3 : 4.15e-3 + [pulse 10 11 7.85e-3]" \
        driver_p1 "4.15e-3 - [pulse 50 51 8.3e-3]" \
        driver_n1 "4.15e-3 + [pulse 40 41 4.85e-3]"]]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] $peak_expected 2e-4]
} -result {0 {} {}}

test peak-2 {the same with n1 the larger device} -body {
    set folder [run_folder $settled $peak_iq {16.6e-3} 80e-9 [dict create vdd_current $peak_vdd \
        driver_n1 "\$x < -5.005 ? 30e-3 : 4.15e-3 + [pulse 10 11 7.85e-3]" \
        driver_n0 "4.15e-3 - [pulse 50 51 8.3e-3]" \
        driver_p0 "4.15e-3 + [pulse 40 41 4.85e-3]"]]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] $peak_expected 2e-4]
} -result {0 {} {}}

# In the sweep the event and the reference are both at 20 ns. vdd reaches 2.5 times 5 ns after
# them and 1.4 times 12 ns after.
test peak-3 {sweep prints the peaks as well} -body {
    set folder [run_folder $sweep_up "\$x < 10 ? 5.8e-3 : 5.8e-3 * 1.1" {16.6e-3} 60e-9 \
        [dict create vdd_current "18.6e-3 * (1 + [pulse 5 6 1.5] + [pulse 12 13 0.4])"]]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {sweep_outside_pct 0 iq_max_ratio 1.1 iq_min_ratio 1
        output_instance_peak_ma 0.319 driver_instance_peak_ma 4.15 vdd_max_ratio 2.5
        vdd_late_max_ratio 1.4} 2e-4]
} -result {0 {}}

# DIP
# The dip runs from 20 to 42 ns and settling counts from its end (x = 0). iq falls to 0.1 during
# it and comes back 83% high with 10 ns, leaving the band at 10 ln 16.6 = 28.094 ns. vdd reaches
# 4 times 2 ns into the dip and 2.6 times as it ends, 22 ns after its start, which is late.
test dip-1 {settling from the end of the dip, late vdd from its start} -body {
    set folder [run_folder [case_text settle_values_dip.txt] \
        {$x < -22 ? 5.8e-3 : $x < 0 ? 0.58e-3 : 5.8e-3 * (1 + 0.83 * exp(-$x / 10))} {16.6e-3} 120e-9 \
        [dict create vdd_current "18.6e-3 * (1 + [pulse -20 -19 3] + [pulse 0 1 1.6])"]]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] {settle_ns 28.094 iq_settle_ns 28.094 driver_settle_ns 0
        iq_max_ratio 1.83 iq_min_ratio 0.1 vdd_max_ratio 4 vdd_late_max_ratio 2.6} 0.015]
} -result {0 {} {}}

# CODE STEP
# Code 7 at 6.0 mA, 16.6 mA and 18.6 mA, code 8 at 6.2 mA, 17.0 mA and 18.8 mA. The step to 8 ends
# at 20.1 ns, the step back starts at 170.1 ns and ends at 170.2 ns (x = 0). Each edge reads
# against its own code: iq 21% below code 8 is 0.79, where code 7 would read 0.816.
set code_step [case_text settle_values_code_step.txt]

# iq after the step to 8 leaves the band at 10 ln 4.2 = 14.351 ns, after the step back at
# 5 ln 2 = 3.466 ns.
test code-1 {edge to 8 slower} -body {
    set folder [run_folder $code_step \
        {$t < 20.1 ? 6.0e-3 : $t < 170.1 ? 6.2e-3 * (1 - 0.21 * exp(-($t - 20.1) / 10)) : $x < 0 ? 6.6e-3 : 6.0e-3 * (1 + 0.1 * exp(-$x / 5))} \
        {$t < 20.1 || $t >= 170.1 ? 16.6e-3 : 17.0e-3} 300e-9 \
        [dict create vdd_current {$t < 20.1 || $t >= 170.1 ? 18.6e-3 : 18.8e-3}]]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] {settle_ns 14.351 iq_settle_ns 14.351 driver_settle_ns 0
        step_settle_ns 14.351 return_settle_ns 3.466 iq_max_ratio 1.1 iq_min_ratio 0.79} 0.015]
} -result {0 {} {}}

# The driver after the step to 8 leaves the band at 20 ln 8 = 41.589 ns and iq after the step back
# at 10 ln 6 = 17.918 ns; iq after the step to 8 at 3 ln 4.2 = 4.305 ns. vdd doubles against code 8
# 15 ns after the step to 8, which code 7 would read as 2.0215, and triples 5 ns after it, which is
# not late.
test code-2 {edge back slower for iq, driver slowest on the edge to 8} -body {
    set folder [run_folder $code_step \
        {$t < 20.1 ? 6.0e-3 : $t < 170.1 ? 6.2e-3 * (1 - 0.21 * exp(-($t - 20.1) / 3)) : $x < 0 ? 7.8e-3 : 6.0e-3 * (1 + 0.3 * exp(-$x / 10))} \
        {$t < 20.1 || $t >= 170.1 ? 16.6e-3 : 17.0e-3 * (1 + 0.4 * exp(-($t - 20.1) / 20))} 300e-9 \
        [dict create vdd_current "\$t < 20.1 || \$t >= 170.1 ? 18.6e-3 : 18.8e-3 * (1 + (\$t >= 35.1 && \$t < 36.1 ? 1 : 0) + (\$t >= 25.1 && \$t < 26.1 ? 2 : 0))"]]
    lassign [post $folder] code out err
    list $code $err [compare [figures $out] {settle_ns 41.589 iq_settle_ns 17.918 driver_settle_ns 41.589
        step_settle_ns 41.589 return_settle_ns 17.918 iq_max_ratio 1.3 driver_max_ratio 1.4
        vdd_max_ratio 3 vdd_late_max_ratio 2} 0.015]
} -result {0 {} {}}

test code-3 {not settled before the step back reads the whole stretch} -body {
    set folder [run_folder $code_step \
        {$t < 20.1 ? 6.0e-3 : $t < 170.1 ? 6.2e-3 * 0.9 : 6.0e-3} \
        {$t < 20.1 || $t >= 170.1 ? 16.6e-3 : 17.0e-3} 300e-9]
    lassign [post $folder] code out err
    list $code [compare [figures $out] {settle_ns 149.99 step_settle_ns 149.99 return_settle_ns 0} 0.015]
} -result {0 {}}

# MISSING OR GARBLED INPUT
test fail-1 {no waveform} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    file delete [file join $folder settle_wave.txt]
    failure [post $folder]
} -match glob -result {*settle_wave.txt is missing}

test fail-2 {no values} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    file delete [file join $folder settle_values.txt]
    failure [post $folder]
} -match glob -result {*settle_values.txt is missing}

test fail-3 {garbled sample} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "2.0e-9 5.8e-3 18.6e-3 4.15e-3 4.1x-3 4.15e-3 4.15e-3"
    close $channel
    failure [post $folder]
} -match glob -result {*'4.1x-3' is not a number}

test fail-4 {driver column missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_wave.txt] "time iq vdd_current driver_p0 driver_p1 driver_n0\n0 5.8e-3 18.6e-3 4e-3 4e-3 4e-3\n1e-9 5.8e-3 18.6e-3 4e-3 4e-3 4e-3\n"
    failure [post $folder]
} -match glob -result {*the column driver_n1 is missing}

test fail-5 {reference time missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_values.txt] [string map {"reference_time 20e-9\n" ""} $settled]
    failure [post $folder]
} -match glob -result {*reference_time is missing}

test fail-6 {short row} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "2.0e-9 5.8e-3"
    close $channel
    failure [post $folder]
} -match glob -result {*2 values for 7 columns}

test fail-7 {time runs backwards} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "0.5e-9 5.8e-3 18.6e-3 4.15e-3 4.15e-3 4.15e-3 4.15e-3"
    close $channel
    failure [post $folder]
} -match glob -result {*time runs backwards*}

test fail-8 {sweep without the other code's value} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_values.txt] [string map {"event 1" "event 7"} $settled]
    failure [post $folder]
} -result {settle_values.txt: iq_flipped is missing for the sweep}

test fail-9 {a value given twice} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_values.txt] "${settled}iq_final 5.9e-3\n"
    failure [post $folder]
} -match glob -result {*iq_final given twice}

test fail-10 {zero settled value} -body {
    set folder [run_folder [string map {"iq_final 5.8e-3" "iq_final 0"} $settled] {5.8e-3} {16.6e-3} 40e-9]
    failure [post $folder]
} -result {a settled value of zero has no band}

test fail-11 {header only} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_wave.txt] "time iq vdd_current driver_p0 driver_p1 driver_n0 driver_n1\n"
    failure [post $folder]
} -match glob -result {*holds no waveform}

test fail-12 {drift file without the window average} -body {
    failure [post --drift [drift_folder "vdd_before 30e-3\nvdd_window 30e-3\nvcc_before 40e-3\n"]]
} -match glob -result {*vcc_window is missing}

test fail-13 {no folder and no SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    failure [post]
} -result {SIGNOFF_DIR is not set and no folder was given}

test fail-14 {code step without the other code's values} -body {
    set folder [run_folder $code_step {6.0e-3} {16.6e-3} 200e-9]
    write [file join $folder settle_values.txt] [string map {"vdd_stepped 18.8e-3\n" ""} $code_step]
    failure [post $folder]
} -result {settle_values.txt: vdd_stepped is missing for the code step}

test fail-15 {code step back before the step to 8} -body {
    set folder [run_folder [string map {"return_time 170.1e-9" "return_time 20.0e-9"} $code_step] {6.0e-3} {16.6e-3} 200e-9]
    failure [post $folder]
} -result {settle_values.txt: the code step's times are out of order}

test fail-16 {waveform ends before the step back} -body {
    set folder [run_folder $code_step {6.0e-3} {16.6e-3} 100e-9]
    failure [post $folder]
} -match glob -result {settle_wave.txt ends at * before the step back at 1.701e-7 s}

test fail-17 {waveform ends before the late start} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 20e-9]
    failure [post $folder]
} -result {settle_wave.txt ends at 2e-8 s, before 2.5e-8 s}

test fail-18 {vdd column missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_wave.txt] "time iq driver_p0 driver_p1 driver_n0 driver_n1\n0 5.8e-3 4e-3 4e-3 4e-3 4e-3\n1e-9 5.8e-3 4e-3 4e-3 4e-3 4e-3\n"
    failure [post $folder]
} -match glob -result {*the column vdd_current is missing}

test fail-19 {nan in a driver device} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 40e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "41e-9 5.8e-3 18.6e-3 4.15e-3 4.15e-3 4.15e-3 nan"
    close $channel
    failure [post $folder]
} -match glob -result {*'nan' is not a number}

test fail-20 {zero settled vdd current} -body {
    set folder [run_folder [string map {"vdd_final 18.6e-3" "vdd_final 0"} $settled] {5.8e-3} {16.6e-3} 40e-9]
    failure [post $folder]
} -result {a settled value of zero has no ratio}

test fail-21 {event start missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 40e-9]
    write [file join $folder settle_values.txt] [string map {"event_start 15e-9\n" ""} $settled]
    failure [post $folder]
} -match glob -result {*event_start is missing}

set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
if {$failed > 0 || $total == 0} {
    exit 1
}
