# SIZES AND COUNTS
set unit_w 5.0                 ;# unit PMOS width, um
set unit_l 1.0                 ;# unit PMOS length, um
set master_units 13
set fixed_units 250
set bit_units {10 20 40 80}
set driver_units 280
set array_columns 56           ;# unit columns inside the dummy ring
set pair_count 10              ;# npn13G2 a half
set replica_count 4
set bypass_count 4             ;# cap_cmim a half
set npn_pitch 6.7
set output build/gds/core.gds

# DRAWING HELPERS
proc draw {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Places a cell with its own origin at (x, y); flip mirrors it top to bottom.
proc put {cell x y {flip 0}} {
    box $x $y $x $y
    if {$flip} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

# Generates a kit device once, to be placed later
proc generate {args} {
    set before [cellname list children core]
    box 0 0 0 0
    magic::gencell {*}$args
    set cell [lindex [lmap name [cellname list children core] {expr {$name in $before ? [continue] : $name}}] 0]
    select cell [lindex $args 1]
    delete
    return $cell
}

# via stack between two metals over a box
proc vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        draw via$level $x1 $y1 $x2 $y2
    }
}

# KIT CELLS
cellname create core
load core

set unit [generate sg13g2::sg13_lv_pmos unit w $unit_w l $unit_l nf 1 topc 1 botc 0 guard 0]
set rsil_damp [generate sg13g2::rsil rdamp w 1.5 l 0.5 bar 0 guard 0]
set rppd_feed [generate sg13g2::rppd rfeed w 4 l 0.5 bar 0 guard 0]
set rppd_base [generate sg13g2::rppd rbase w 1 l 1.67 bar 0 guard 0]
set rsil_emitter [generate sg13g2::rsil remit w 2 l 1.59 bar 0 guard 0]
set bypass [generate sg13g2::cap_cmim cbyp w 18.2 l 18.2]

# Magic's own npn generator gives GDS that the kit's deck refuses, so the kit's cell is read as it is.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core

# OUTPUT PAIR, BASE LINES AND BYPASS
# One half is drawn with dir = 1 (collectors up) and mirrored for the other. Every y below is an
# offset from the row's centre line, times dir.
set stack_mid 39.1
set cap_pitch 19.6

proc half {side row dir} {
    global pair_count npn_pitch stack_mid cap_pitch bypass_count rsil_damp bypass
    set first [expr {$stack_mid - ($pair_count - 1) / 2.0 * $npn_pitch}]
    set last [expr {$first + ($pair_count - 1) * $npn_pitch}]
    set y [list apply {{row dir offset} {expr {$row + $dir * $offset}}} $row $dir]

    for {set n 0} {$n < $pair_count} {incr n} {
        set x [expr {$first + $n * $npn_pitch}]
        put npn13G2 $x $row [expr {$dir < 0}]

        # collector up to its bus
        draw via1 [expr {$x - 0.8}] [{*}$y 1.04] [expr {$x + 0.8}] [{*}$y 1.22]
        draw metal2 [expr {$x - 0.8}] [{*}$y 1.04] [expr {$x + 0.8}] [{*}$y 5.0]
        draw via2 [expr {$x - 0.8}] [{*}$y 4.4] [expr {$x + 0.8}] [{*}$y 5.0]

        # emitter onto the emitter bus
        draw via2 [expr {$x - 0.7}] [{*}$y -0.55] [expr {$x + 0.7}] [{*}$y 0.55]
        draw via3 [expr {$x - 0.7}] [{*}$y -0.55] [expr {$x + 0.7}] [{*}$y 0.55]

        # base down to the base line
        draw via1 [expr {$x - 0.8}] [{*}$y -1.24] [expr {$x + 0.8}] [{*}$y -1.04]
        draw metal2 [expr {$x - 0.8}] [{*}$y -1.24] [expr {$x + 0.8}] [{*}$y -4.7]
        draw via2 [expr {$x - 0.8}] [{*}$y -4.7] [expr {$x + 0.8}] [{*}$y -4.2]
    }
    draw metal3 [expr {$first - 3.0}] [{*}$y 4.3] [expr {$last + 3.0}] [{*}$y 5.3]
    pin c_$side metal3 [expr {$last + 2.5}] [{*}$y 4.8]
    draw metal4 [expr {$first - 3.0}] [{*}$y -0.7] [expr {$last + 3.0}] [{*}$y 0.7]
    pin e_$side metal4 [expr {$last + 2.5}] $row

    # base line, run out to the feed resistor at the left
    draw metal3 -6.0 [{*}$y -4.8] [expr {$last + 3.0}] [{*}$y -3.8]

    # damping resistor between the base line and the bypass plates
    set damp [{*}$y -6.3]
    put $rsil_damp $stack_mid $damp
    draw via2 [expr {$stack_mid - 0.8}] [expr {$damp + $dir * 0.87}] [expr {$stack_mid + 0.8}] [expr {$damp + $dir * 1.12}]
    draw metal3 [expr {$stack_mid - 0.8}] [expr {$damp + $dir * 0.85}] [expr {$stack_mid + 0.8}] [{*}$y -3.8]
    draw via2 [expr {$stack_mid - 0.8}] [expr {$damp - $dir * 0.87}] [expr {$stack_mid + 0.8}] [expr {$damp - $dir * 1.12}]
    set pad_near [expr {$damp - $dir * 0.85}]
    set pad_far [{*}$y -9.4]
    draw metal3 [expr {$stack_mid - 1.0}] $pad_near [expr {$stack_mid + 1.0}] $pad_far
    vias 3 6 [expr {$stack_mid - 1.0}] [{*}$y -7.4] [expr {$stack_mid + 1.0}] $pad_far
    draw metal6 [expr {$stack_mid - 1.5}] [{*}$y -6.9] [expr {$stack_mid + 1.5}] [{*}$y -9.9]

    # bypass capacitors, plates joined on Metal5 and TopMetal1
    set cap_row [{*}$y -19.7]
    for {set n 0} {$n < $bypass_count} {incr n} {
        put $bypass [expr {$stack_mid + ($n - ($bypass_count - 1) / 2.0) * $cap_pitch}] $cap_row
    }
    set cap_left [expr {$stack_mid - ($bypass_count - 1) / 2.0 * $cap_pitch - 9.7}]
    set cap_right [expr {$stack_mid + ($bypass_count - 1) / 2.0 * $cap_pitch + 9.7}]
    draw metal5 $cap_left [expr {$cap_row - 9.7}] $cap_right [expr {$cap_row + 9.7}]
    pin bret_$side metal5 [expr {$cap_left + 0.5}] $cap_row
    for {set n 0} {$n < $bypass_count - 1} {incr n} {
        set gap [expr {$stack_mid + ($n + 0.5 - ($bypass_count - 1) / 2.0) * $cap_pitch}]
        draw metal6 [expr {$gap - 2.5}] [expr {$cap_row - 2.0}] [expr {$gap + 2.5}] [expr {$cap_row + 2.0}]
    }
    draw metal6 [expr {$stack_mid - 1.5}] $pad_far [expr {$stack_mid + 1.5}] $cap_row
}

set row_p 36.0
set row_n -39.5
half p $row_p 1
half n $row_n -1

# REPLICA
# Each replica device has its base resistor to its left and its emitter resistor to its right,
# both below the device. rep runs above the row and below the resistors.
set replica_first [expr {$stack_mid - ($replica_count - 1) / 2.0 * $npn_pitch}]
set replica_last [expr {$replica_first + ($replica_count - 1) * $npn_pitch}]
for {set n 0} {$n < $replica_count} {incr n} {
    set x [expr {$replica_first + $n * $npn_pitch}]
    put npn13G2 $x 0

    # collector to rep
    draw via1 [expr {$x - 0.8}] 1.04 [expr {$x + 0.8}] 1.22
    draw metal2 [expr {$x - 0.8}] 1.04 [expr {$x + 0.8}] 5.0
    draw via2 [expr {$x - 0.8}] 4.45 [expr {$x + 0.8}] 4.95

    # base resistor
    put $rppd_base [expr {$x - 1.7}] -5.6
    draw via1 [expr {$x - 0.9}] -1.24 [expr {$x - 0.5}] -1.04
    draw metal2 [expr {$x - 0.9}] -1.24 [expr {$x - 0.5}] -4.71
    draw metal2 [expr {$x - 2.13}] -4.71 [expr {$x - 0.5}] -4.41
    draw metal2 [expr {$x - 2.0}] -6.86 [expr {$x - 1.4}] -7.6
    draw via2 [expr {$x - 2.0}] -7.6 [expr {$x - 1.4}] -7.2

    # emitter resistor
    put $rsil_emitter [expr {$x + 1.7}] -5.6
    draw via2 [expr {$x - 0.7}] -0.55 [expr {$x + 0.7}] 0.55
    draw metal3 [expr {$x - 0.7}] -0.55 [expr {$x + 1.35}] 0.55
    draw metal3 [expr {$x + 0.85}] 0.55 [expr {$x + 1.35}] -4.75
    draw via2 [expr {$x + 0.9}] -4.72 [expr {$x + 1.3}] -4.49
    draw metal2 [expr {$x + 1.4}] -6.74 [expr {$x + 2.0}] -8.6
    draw via2 [expr {$x + 1.4}] -8.6 [expr {$x + 2.0}] -8.2
}
draw metal3 -6.0 4.4 [expr {$replica_last + 3.0}] 5.0
draw metal3 -6.0 -7.6 [expr {$replica_last + 3.0}] -7.2
draw metal3 -8.0 -8.6 [expr {$replica_last + 3.8}] -8.2

# substrate tap under the vss line
draw psc [expr {$replica_first - 4.4}] -9.6 [expr {$replica_last + 4.4}] -9.2
for {set n 0} {$n <= $replica_count} {incr n} {
    set x [expr {$replica_first + ($n - 0.5) * $npn_pitch}]
    draw via1 [expr {$x - 0.3}] -9.6 [expr {$x + 0.3}] -8.2
    draw via2 [expr {$x - 0.3}] -8.6 [expr {$x + 0.3}] -8.2
}

# rep trunk and base feeds
draw metal4 -5.6 -7.6 -4.4 5.0
draw via3 -5.6 4.4 -4.4 5.0
draw via3 -5.6 -7.6 -4.4 -7.2
foreach {side row dir} [list p $row_p 1 n $row_n -1] {
    set feed [expr {$row + $dir * -6.3}]
    put $rppd_feed -3.0 $feed
    draw via2 -4.9 [expr {$feed + $dir * 0.33}] -1.1 [expr {$feed + $dir * 0.65}]
    draw metal3 -4.9 [expr {$feed + $dir * 0.33}] -1.1 [expr {$row - $dir * 3.8}]
    draw via2 -4.9 [expr {$feed - $dir * 0.33}] -1.1 [expr {$feed - $dir * 0.65}]
    draw metal3 -5.6 [expr {$feed - $dir * 0.33}] -1.1 [expr {$feed - $dir * 0.65}]
    draw via3 -5.6 [expr {$feed - $dir * 0.33}] -4.4 [expr {$feed - $dir * 0.65}]
    draw metal4 -5.6 [expr {$feed - $dir * 0.65}] -4.4 0
}
