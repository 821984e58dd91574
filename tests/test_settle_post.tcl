package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $base settle_post_[pid]]
file mkdir $work
configure -tmpdir $work
set script [file join $root benches settle_post.tcl]
set scratch [makeDirectory settle_post_scratch]
set counter 0

source [file join $root tests post_helpers.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with the values file and a waveform sampled every 10 ps from 0 to stop, iq and driver
# given as expressions of the time after the reference, x in ns (negative before it).
proc run_folder {values iq driver stop} {
    global counter
    set folder [makeDirectory run[incr counter]]
    write [file join $folder settle_values.txt] $values
    set reference [lindex [regexp -inline {reference_time (\S+)} $values] 1]
    set rows [list [format "%-14s %-14s %-14s" time iq driver]]
    for {set index 0} {$index <= round($stop / 10e-12)} {incr index} {
        set moment [expr {$index * 10e-12}]
        set x [expr {1e9 * ($moment - $reference)}]
        lappend rows [format "%.7e %.7e %.7e" $moment [expr $iq] [expr $driver]]
    }
    write [file join $folder settle_wave.txt] [join $rows \n]\n
    return $folder
}

set settled "event 1\nreference_time 20e-9\nnominal 5.92e-3\niq_final 5.8e-3\ndriver_final 16.6e-3\n"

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
set sweep_up "event 7\nreference_time 20e-9\nnominal 5.92e-3\niq_final 5.8e-3\ndriver_final 16.6e-3\niq_flipped 7.4e-3\n"
set sweep_down "event 7\nreference_time 20e-9\nnominal 5.92e-3\niq_final 7.4e-3\ndriver_final 16.6e-3\niq_flipped 5.8e-3\n"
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
    puts $channel "2.0e-9 5.8e-3 1.6x-2"
    close $channel
    failure [post $folder]
} -match glob -result {*'1.6x-2' is not a number}

test fail-4 {driver column missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_wave.txt] "time iq\n0 5.8e-3\n1e-9 5.8e-3\n"
    failure [post $folder]
} -match glob -result {*the column driver is missing}

test fail-5 {reference time missing} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_values.txt] "event 1\nnominal 5.92e-3\niq_final 5.8e-3\ndriver_final 16.6e-3\n"
    failure [post $folder]
} -match glob -result {*reference_time is missing}

test fail-6 {short row} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "2.0e-9 5.8e-3"
    close $channel
    failure [post $folder]
} -match glob -result {*2 values for 3 columns}

test fail-7 {time runs backwards} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    set path [file join $folder settle_wave.txt]
    set channel [open $path a]
    puts $channel "0.5e-9 5.8e-3 16.6e-3"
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
    set folder [run_folder [string map {"iq_final 5.8e-3" "iq_final 0"} $settled] {5.8e-3} {16.6e-3} 1e-9]
    failure [post $folder]
} -result {a settled value of zero has no band}

test fail-11 {header only} -body {
    set folder [run_folder $settled {5.8e-3} {16.6e-3} 1e-9]
    write [file join $folder settle_wave.txt] "time iq driver\n"
    failure [post $folder]
} -match glob -result {*holds no waveform}

test fail-12 {drift file without the window average} -body {
    failure [post --drift [drift_folder "vdd_before 30e-3\nvdd_window 30e-3\nvcc_before 40e-3\n"]]
} -match glob -result {*vcc_window is missing}

test fail-13 {no folder and no SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    failure [post]
} -result {SIGNOFF_DIR is not set and no folder was given}

set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
if {$failed > 0 || $total == 0} {
    exit 1
}
