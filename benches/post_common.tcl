proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

proc number {text where} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        fail "$where: '$text' is not finite"
    }
    return $value
}

proc lines_of {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}
