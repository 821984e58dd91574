#!/usr/bin/env tclsh
# Drive bench at tt with the staircase step of the deck and with steps four times longer.
# Figures in dB must agree within 0.05 dB and the others within 1%, or the step is too short.

proc figures {args} {
    set out [exec signoff sim signoff/diabec.toml drive --corner tt {*}$args 2>@1]
    if {![regexp -line {^drive tt[^:]*: (.*)$} $out -> summary]} {
        error "no drive summary in:\n$out"
    }
    set found {}
    foreach pair [split $summary ","] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

set short [figures]
set long [figures --at tstep=24n]
set failures 0
foreach {name kind} {compression_db db gain_deviation_db db step1_error_db db pae_pct rel current_ratio_pct rel} {
    if {![dict exists $short $name] || ![dict exists $long $name]} {
        puts "Error: $name missing from a run"
        exit 1
    }
    set a [dict get $short $name]
    set b [dict get $long $name]
    if {$kind eq "db"} {
        set bad [expr {abs($a - $b) > 0.05}]
    } else {
        set bad [expr {abs($a - $b) > 0.01 * abs($b)}]
    }
    incr failures $bad
    puts [format "%-20s 6 ns %9.4f   24 ns %9.4f   %s" $name $a $b [expr {$bad ? "differs" : "agrees"}]]
}
puts "steplength_failures = $failures"
exit [expr {$failures > 0}]
