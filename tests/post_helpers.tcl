# Runs the script as the bench does and returns {exit_code stdout stderr}.
proc post {args} {
    global script scratch
    set errors [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errors} out options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "the script did not run: $out"
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    set channel [open $errors r]
    set err [read $channel]
    close $channel
    return [list $code $out $err]
}

proc figures {out} {
    set found [dict create]
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

# Differences beyond the tolerance, as "name got expected"; empty when all agree.
proc compare {found expected tolerance} {
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $found $name]} {
            lappend wrong "$name missing"
        } elseif {abs([dict get $found $name] - $value) > $tolerance} {
            lappend wrong "$name [dict get $found $name] $value"
        }
    }
    return $wrong
}

proc failure {result} {
    lassign $result code out err
    if {$code != 1 || $out ne "" || ![regexp {^Error: [^\n]+\n$} $err]} {
        return "exit $code, stdout '$out', stderr '$err'"
    }
    return [string range $err 7 end-1]
}

# A case of tests/cases, and a copy of one with some lines changed, in the scratch folder.
proc case {name} {
    global cases
    return [file join $cases $name]
}

proc variant {source name edit} {
    global scratch
    set channel [open [case $source] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [apply $edit $text]
    close $channel
    return $path
}
