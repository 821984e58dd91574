# SIZES AND COUNTS
set unit_w 10.0                ;# unit PMOS width, um
set unit_l 2.0                 ;# unit PMOS length, um
set master_units 13
set fixed_units 250
set bit_units {10 20 40 80}
set driver_units 184
set array_columns 88           ;# unit columns inside the dummy ring
set pair_count 10              ;# npn13G2 a half
set replica_count 4
set bypass_count 4             ;# cap_cmim a half
set clamp_fingers 40           ;# 5 um NMOS fingers
set shunt_fingers 8
set kick_cap_side 23.0         ;# gate-line cap_cmim, 0.8 pF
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

# Places a cell with its own origin at (x, y), mirrored top to bottom when flipped
proc put {cell x y {flip 0}} {
    if {$flip} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

# Generates a kit device once, to be placed later. Magic hands back no new cell for a repeat.
proc generate {args} {
    global generated
    set key [lreplace $args 1 1]
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    set before [cellname list children core]
    box 0 0 0 0
    magic::gencell {*}$args
    set cell [lindex [lmap name [cellname list children core] {expr {$name in $before ? [continue] : $name}}] 0]
    select cell [lindex $args 1]
    delete
    set generated($key) $cell
    return $cell
}

# Substrate or well tap. Magic puts contacts on a fixed grid anywhere inside a contact area, so the
# diffusion and Metal1 are drawn 0.1 um larger to keep the contact enclosures.
proc tap {kind x1 y1 x2 y2} {
    draw [string index $kind 0]sd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    draw $kind $x1 $y1 $x2 $y2
    draw metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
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
set rsil_damp [generate sg13g2::rsil rdamp w 1.5 l 0.5 bar 0 guard 0 vias 0]
set rppd_feed [generate sg13g2::rppd rfeed w 4 l 0.5 bar 0 guard 0 vias 0]
set rppd_base [generate sg13g2::rppd rbase w 1 l 1.67 bar 0 guard 0 vias 0]
set rsil_emitter [generate sg13g2::rsil remit w 2 l 1.59 bar 0 guard 0 vias 0]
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

        # Magic drops a Via1 stacked on the collector contact, so the collector takes a Metal1 tab
        # up to Via1 and then Metal2 up to its bus.
        draw metal1 [expr {$x - 0.8}] [{*}$y 1.1] [expr {$x + 0.8}] [{*}$y 2.1]
        draw via1 [expr {$x - 0.8}] [{*}$y 1.7] [expr {$x + 0.8}] [{*}$y 2.1]
        draw metal2 [expr {$x - 0.8}] [{*}$y 1.7] [expr {$x + 0.8}] [{*}$y 5.0]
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
    # Magic loses vias stacked on a resistor head, so every head reaches Via1 through a Metal1 tab
    draw metal1 [expr {$stack_mid - 0.6}] [expr {$damp + $dir * 0.4}] [expr {$stack_mid + 0.6}] [expr {$damp + $dir * 1.9}]
    draw via1 [expr {$stack_mid - 0.6}] [expr {$damp + $dir * 1.5}] [expr {$stack_mid + 0.6}] [expr {$damp + $dir * 1.9}]
    draw metal2 [expr {$stack_mid - 0.6}] [expr {$damp + $dir * 1.5}] [expr {$stack_mid + 0.6}] [expr {$damp + $dir * 2.6}]
    draw via2 [expr {$stack_mid - 0.6}] [expr {$damp + $dir * 2.2}] [expr {$stack_mid + 0.6}] [expr {$damp + $dir * 2.6}]
    draw metal1 [expr {$stack_mid - 0.6}] [expr {$damp - $dir * 0.4}] [expr {$stack_mid + 0.6}] [expr {$damp - $dir * 1.9}]
    draw via1 [expr {$stack_mid - 0.6}] [expr {$damp - $dir * 1.5}] [expr {$stack_mid + 0.6}] [expr {$damp - $dir * 1.9}]
    draw metal2 [expr {$stack_mid - 0.6}] [expr {$damp - $dir * 1.5}] [expr {$stack_mid + 0.6}] [expr {$damp - $dir * 2.6}]
    draw via2 [expr {$stack_mid - 0.6}] [expr {$damp - $dir * 2.2}] [expr {$stack_mid + 0.6}] [expr {$damp - $dir * 2.6}]
    draw metal3 [expr {$stack_mid - 1.0}] [expr {$damp - $dir * 2.2}] [expr {$stack_mid + 1.0}] [expr {$damp - $dir * 4.6}]
    vias 3 6 [expr {$stack_mid - 1.0}] [expr {$damp - $dir * 2.8}] [expr {$stack_mid + 1.0}] [expr {$damp - $dir * 4.6}]
    set pad_far [expr {$damp - $dir * 5.1}]
    draw metal6 [expr {$stack_mid - 1.5}] [expr {$damp - $dir * 2.3}] [expr {$stack_mid + 1.5}] $pad_far

    # bypass capacitors, plates joined on Metal5 and TopMetal1
    set cap_row [{*}$y -21.2]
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

    # collector to rep, through a Metal1 tab as in the pair
    draw metal1 [expr {$x - 0.8}] 1.1 [expr {$x + 0.8}] 2.1
    draw via1 [expr {$x - 0.8}] 1.7 [expr {$x + 0.8}] 2.1
    draw metal2 [expr {$x - 0.8}] 1.7 [expr {$x + 0.8}] 5.0
    draw via2 [expr {$x - 0.8}] 4.45 [expr {$x + 0.8}] 4.95

    # base resistor
    put $rppd_base [expr {$x - 1.7}] -5.6
    draw via1 [expr {$x - 0.9}] -1.24 [expr {$x - 0.5}] -1.04
    draw metal2 [expr {$x - 0.9}] -1.24 [expr {$x - 0.5}] -4.3
    draw metal2 [expr {$x - 2.0}] -4.3 [expr {$x - 0.5}] -4.0
    draw via1 [expr {$x - 2.0}] -4.3 [expr {$x - 1.4}] -4.0
    draw metal1 [expr {$x - 2.0}] -4.6 [expr {$x - 1.4}] -4.0
    draw metal1 [expr {$x - 2.0}] -6.6 [expr {$x - 1.4}] -7.35
    draw via1 [expr {$x - 2.0}] -7.35 [expr {$x - 1.4}] -7.0
    draw metal2 [expr {$x - 2.0}] -7.0 [expr {$x - 1.4}] -7.9
    draw via2 [expr {$x - 2.0}] -7.9 [expr {$x - 1.4}] -7.55

    # emitter resistor
    put $rsil_emitter [expr {$x + 1.7}] -5.6
    draw via2 [expr {$x - 0.7}] -0.55 [expr {$x + 0.7}] 0.55
    draw metal3 [expr {$x - 0.7}] -0.55 [expr {$x + 1.35}] 0.55
    draw metal3 [expr {$x + 0.85}] 0.55 [expr {$x + 1.35}] -3.4
    draw metal1 [expr {$x + 0.9}] -4.6 [expr {$x + 1.3}] -3.7
    draw via1 [expr {$x + 0.9}] -4.1 [expr {$x + 1.3}] -3.7
    draw metal2 [expr {$x + 0.9}] -4.1 [expr {$x + 1.3}] -3.0
    draw via2 [expr {$x + 0.9}] -3.4 [expr {$x + 1.3}] -3.0
    draw metal1 [expr {$x + 1.4}] -6.6 [expr {$x + 2.0}] -7.5
    draw via1 [expr {$x + 1.4}] -7.5 [expr {$x + 2.0}] -7.1
    draw metal2 [expr {$x + 1.4}] -7.1 [expr {$x + 2.0}] -8.6
    draw via2 [expr {$x + 1.4}] -8.6 [expr {$x + 2.0}] -8.2
}
draw metal3 -6.0 4.4 [expr {$replica_last + 3.0}] 5.0
draw metal3 -6.0 -7.9 [expr {$replica_last + 3.0}] -7.5
draw metal3 -8.0 -8.6 [expr {$replica_last + 3.8}] -8.2

# substrate tap under the vss line
tap psc [expr {$replica_first - 4.4}] -9.5 [expr {$replica_last + 4.4}] -9.3
for {set n 0} {$n <= $replica_count} {incr n} {
    set x [expr {$replica_first + ($n - 0.5) * $npn_pitch}]
    draw via1 [expr {$x - 0.3}] -9.6 [expr {$x + 0.3}] -8.2
    draw via2 [expr {$x - 0.3}] -8.6 [expr {$x + 0.3}] -8.2
}

# rep trunk and base feeds
draw metal4 -5.6 -7.9 -4.4 5.0
draw via3 -5.6 4.4 -4.4 5.0
draw via3 -5.6 -7.9 -4.4 -7.5
foreach {side row dir} [list p $row_p 1 n $row_n -1] {
    set feed [expr {$row + $dir * -6.3}]
    put $rppd_feed -3.0 $feed
    foreach side {1 -1} {
        set sign [expr {$dir * $side}]
        draw metal1 -4.9 [expr {$feed + $sign * 0.4}] -1.1 [expr {$feed + $sign * 1.4}]
        draw via1 -4.9 [expr {$feed + $sign * 1.0}] -1.1 [expr {$feed + $sign * 1.4}]
        draw metal2 -4.9 [expr {$feed + $sign * 1.0}] -1.1 [expr {$feed + $sign * 2.1}]
        draw via2 -4.9 [expr {$feed + $sign * 1.7}] -1.1 [expr {$feed + $sign * 2.1}]
    }
    draw metal3 -4.9 [expr {$feed + $dir * 1.7}] -1.1 [expr {$row - $dir * 3.8}]
    draw metal3 -5.6 [expr {$feed - $dir * 1.7}] -1.1 [expr {$feed - $dir * 2.1}]
    draw via3 -5.6 [expr {$feed - $dir * 1.7}] -4.4 [expr {$feed - $dir * 2.1}]
    draw metal4 -5.6 [expr {$feed - $dir * 2.1}] -4.4 0
}

# PMOS ARRAY
# Master, DAC and driver reference units share one common-centroid array inside a ring of dummies.
# Units are paired through the array's centre, the pairs are taken from the centre outwards, and
# each pair goes to the group that is furthest behind its share, so every group spans the whole
# radius. Two odd groups share the central pair.
# The gate line's tracks lie between vdd tracks, and its trunk at the array's edge beside vdd,
# because the drain and bit-gate lines step at enable and would kick it.
set channel_nets {iref vdd rep idrv}
set gate_nets {vdd iref vdd g0 g1 g2 g3}
set trunk_nets {iref vdd rep idrv g0 g1 g2 g3}
set unit_pitch_x [expr {$unit_l + 1.3}]
set tap_offset [expr {0.7 + [llength $gate_nets] * 0.6}]
set unit_pitch_y [expr {$unit_w + $tap_offset + 1.01}]
set groups [list master $master_units fixed $fixed_units \
    bit0 [lindex $bit_units 0] bit1 [lindex $bit_units 1] bit2 [lindex $bit_units 2] bit3 [lindex $bit_units 3] \
    driver $driver_units]
set active_units 0
foreach {name count} $groups { incr active_units $count }
set array_rows [expr {int(ceil(double($active_units) / $array_columns))}]
if {$array_rows * $array_columns % 2} { incr array_rows }
set slots [expr {$array_rows * $array_columns}]
lappend groups dummy [expr {$slots - $active_units}]

set order {}
for {set index 0} {$index < $slots / 2} {incr index} {
    set dx [expr {($index % $array_columns - ($array_columns - 1) / 2.0) * $unit_pitch_x}]
    set dy [expr {($index / $array_columns - ($array_rows - 1) / 2.0) * $unit_pitch_y}]
    lappend order [list $index [expr {hypot($dx, $dy)}]]
}
set order [lmap pair [lsort -real -index 1 $order] {lindex $pair 0}]

set odd {}
set pairs_total 0
foreach {name count} $groups {
    set share($name) [expr {$count / 2}]
    set given($name) 0
    incr pairs_total $share($name)
    if {$count % 2} { lappend odd $name }
}
if {[llength $odd] % 2} { error "the unit counts leave one unit without a partner" }
set next 0
foreach {first second} $odd {
    set index [lindex $order $next]
    set group($index) $first
    set group([expr {$slots - 1 - $index}]) $second
    incr next
}
for {set k 0} {$k < $pairs_total} {incr k} {
    set best ""
    foreach {name count} $groups {
        if {$given($name) >= $share($name)} continue
        set lag [expr {$share($name) * ($k + 1.0) / $pairs_total - $given($name)}]
        if {$best eq "" || $lag > $best_lag} { set best $name; set best_lag $lag }
    }
    set index [lindex $order [expr {$next + $k}]]
    set group($index) $best
    set group([expr {$slots - 1 - $index}]) $best
    incr given($best)
}

# drain and gate of each group
array set drain_net {master iref fixed rep bit0 rep bit1 rep bit2 rep bit3 rep driver idrv dummy vdd}
array set gate_net {master iref fixed iref bit0 g0 bit1 g1 bit2 g2 bit3 g3 driver iref dummy vdd}

set columns [expr {$array_columns + 2}]
set rows [expr {$array_rows + 2}]
set array_right -24.0
set array_bottom -50.0
set array_left [expr {$array_right - $columns * $unit_pitch_x}]
set strip [expr {$unit_l / 2.0 + 0.19}]
foreach net $trunk_nets {
    set trunk($net) [expr {$array_right + 1.2 + [lsearch -exact $trunk_nets $net] * 1.2}]
}
set array_top [expr {$array_bottom + ($rows - 1) * $unit_pitch_y + $unit_w + $tap_offset + 0.4}]

for {set row 0} {$row < $rows} {incr row} {
    set bottom [expr {$array_bottom + $row * $unit_pitch_y}]
    set top [expr {$bottom + $unit_w}]
    foreach net $channel_nets {
        set k [lsearch -exact $channel_nets $net]
        set channel_y($net) [expr {$bottom + 0.4 + $k * ($unit_w - 0.8) / 3.0}]
    }
    array unset gate_y
    array unset gate_track
    set k 0
    foreach net $gate_nets {
        set gate_track($k) [expr {$top + 0.72 + $k * 0.6}]
        if {![info exists gate_y($net)]} {
            set gate_y($net) $gate_track($k)
        }
        incr k
    }

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_left + ($column + 0.5) * $unit_pitch_x}]
        set inner_row [expr {$row - 1}]
        set inner_column [expr {$column - 1}]
        if {$inner_row < 0 || $inner_row >= $array_rows || $inner_column < 0 || $inner_column >= $array_columns} {
            set name dummy
        } else {
            set name $group([expr {$inner_row * $array_columns + $inner_column}])
        }
        put $unit $x [expr {$bottom + $unit_w / 2.0 + 0.095}]

        # drain on the left strip, source on the right
        set y $channel_y($drain_net($name))
        draw via2 [expr {$x - $strip - 0.1}] [expr {$y - 0.15}] [expr {$x - $strip + 0.1}] [expr {$y + 0.15}]
        set y $channel_y(vdd)
        draw via2 [expr {$x + $strip - 0.1}] [expr {$y - 0.15}] [expr {$x + $strip + 0.1}] [expr {$y + 0.15}]

        # gate up to its track
        set y $gate_y($gate_net($name))
        draw metal2 [expr {$x - 0.15}] [expr {$top + 0.1}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        draw via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    foreach net $channel_nets {
        set y $channel_y($net)
        draw metal3 $array_left [expr {$y - 0.15}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.15}]
        draw via3 [expr {$trunk($net) - 0.3}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.15}]
    }
    for {set k 0} {$k < [llength $gate_nets]} {incr k} {
        set net [lindex $gate_nets $k]
        set y $gate_track($k)
        draw metal3 $array_left [expr {$y - 0.15}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.15}]
        draw via3 [expr {$trunk($net) - 0.3}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.15}]
    }
}

# well taps above every row and below the first
set tap_rows [list [expr {$array_bottom - 1.0}]]
for {set row 0} {$row < $rows} {incr row} {
    lappend tap_rows [expr {$array_bottom + $row * $unit_pitch_y + $unit_w + $tap_offset}]
}
foreach y $tap_rows {
    tap nsc [expr {$array_left + 0.4}] [expr {$y + 0.1}] [expr {$array_right - 0.4}] [expr {$y + 0.3}]
    draw metal1 [expr {$array_right - 0.3}] $y [expr {$trunk(vdd) + 0.3}] [expr {$y + 0.4}]
    vias 1 4 [expr {$trunk(vdd) - 0.3}] $y [expr {$trunk(vdd) + 0.3}] [expr {$y + 0.4}]
}
draw nwell $array_left [expr {$array_bottom - 1.4}] $array_right [expr {$array_top + 0.4}]

# BIT SWITCHES, CLAMP AND SHUNT
# One row below the core. Sources and drains run down to tracks under the row, gates up to tracks
# above it, and each PMOS has its own well with a tap beside it.
set switch_bottom -68.0
set below_nets {iref g0 g1 g2 g3 vdd vss rep clamp}
set above_nets {sel[0] sel[1] sel[2] sel[3] selb[0] selb[1] selb[2] selb[3] shunt rep}
set tallest 8.0
foreach net $below_nets {
    set below_y($net) [expr {$switch_bottom - 1.0 - [lsearch -exact $below_nets $net] * 0.6}]
}
foreach net $above_nets {
    set above_y($net) [expr {$switch_bottom + $tallest + 0.75 + [lsearch -exact $above_nets $net] * 0.6}]
}

# kind width fingers drain gate source body, one line a device
set switches {}
for {set bit 0} {$bit < 4} {incr bit} {
    set scale [expr {1 << $bit}]
    lappend switches [list nmos [expr {0.5 * $scale}] 1 iref sel\[$bit\] g$bit vss]
    lappend switches [list pmos [expr {1.0 * $scale}] 1 iref selb\[$bit\] g$bit g$bit]
    lappend switches [list pmos [expr {max(0.5, 0.25 * $scale)}] 1 g$bit sel\[$bit\] vdd vdd]
}
lappend switches [list nmos 5 $shunt_fingers clamp shunt vss vss]
lappend switches [list nmos 5 $clamp_fingers rep rep clamp vss]

set switch_left -12.0
set x $switch_left
foreach switch $switches {
    lassign $switch kind width fingers drain gate source body
    set cell [generate sg13g2::sg13_lv_$kind switch w $width l 0.13 nf $fingers topc 1 botc 0 guard 0 conn_gates 1 viagate 0]
    set half_width [expr {$fingers * 0.51 / 2.0}]
    if {$kind eq "pmos"} {
        set x [expr {$x + 2.0}]
    }
    set x [expr {$x + $half_width + 0.5}]
    put $cell $x [expr {$switch_bottom + $width / 2.0 + 0.095}]
    set top [expr {$switch_bottom + $width}]

    for {set k 0} {$k <= $fingers} {incr k} {
        set strip_x [expr {$x - $half_width + $k * 0.51}]
        set net [expr {$k % 2 ? $source : $drain}]
        set y $below_y($net)
        draw metal2 [expr {$strip_x - 0.1}] [expr {$switch_bottom + $width / 2.0}] [expr {$strip_x + 0.1}] [expr {$y - 0.15}]
        draw via2 [expr {$strip_x - 0.1}] [expr {$y - 0.15}] [expr {$strip_x + 0.1}] [expr {$y + 0.15}]
    }
    # gate contact bar up to the gate's track, through Via1 above the bar
    set pad_x [expr {$x - $half_width + 0.255}]
    set y $above_y($gate)
    draw metal1 [expr {$pad_x - 0.15}] [expr {$top + 0.12}] [expr {$pad_x + 0.15}] [expr {$top + 0.95}]
    draw via1 [expr {$pad_x - 0.15}] [expr {$top + 0.65}] [expr {$pad_x + 0.15}] [expr {$top + 0.95}]
    draw metal2 [expr {$pad_x - 0.15}] [expr {$top + 0.65}] [expr {$pad_x + 0.15}] [expr {$y + 0.15}]
    draw via2 [expr {$pad_x - 0.15}] [expr {$y - 0.15}] [expr {$pad_x + 0.15}] [expr {$y + 0.15}]

    if {$kind eq "pmos"} {
        # well and tap to the body net
        set tap_x [expr {$x - $half_width - 1.2}]
        draw nwell [expr {$tap_x - 0.6}] [expr {$switch_bottom - 0.31}] [expr {$x + $half_width + 0.46}] [expr {max($top + 0.31, $switch_bottom + 0.9)}]
        tap nsc [expr {$tap_x - 0.1}] [expr {$switch_bottom + 0.1}] [expr {$tap_x + 0.1}] [expr {$switch_bottom + 0.3}]
        draw via1 [expr {$tap_x - 0.15}] [expr {$switch_bottom}] [expr {$tap_x + 0.15}] [expr {$switch_bottom + 0.4}]
        set y $below_y($body)
        draw metal2 [expr {$tap_x - 0.15}] [expr {$switch_bottom + 0.4}] [expr {$tap_x + 0.15}] [expr {$y - 0.15}]
        draw via2 [expr {$tap_x - 0.15}] [expr {$y - 0.15}] [expr {$tap_x + 0.15}] [expr {$y + 0.15}]
        set x [expr {$x + 1.0}]
    }
    set x [expr {$x + $half_width + 1.0}]
}
set switch_right [expr {$x + 1.0}]

# substrate tap under the tracks
set tap_y [expr {$switch_bottom - 1.0 - [llength $below_nets] * 0.6 - 0.6}]
tap psc [expr {$switch_left + 0.1}] [expr {$tap_y - 0.3}] [expr {$switch_right - 0.1}] [expr {$tap_y - 0.1}]
draw via1 [expr {$switch_right - 0.8}] [expr {$tap_y - 0.4}] [expr {$switch_right - 0.2}] $tap_y
draw metal2 [expr {$switch_right - 0.8}] $tap_y [expr {$switch_right - 0.2}] [expr {$below_y(vss) + 0.15}]
draw via2 [expr {$switch_right - 0.8}] [expr {$below_y(vss) - 0.15}] [expr {$switch_right - 0.2}] [expr {$below_y(vss) + 0.15}]

# tracks and trunks
set replica_trunk -5.0
set vss_trunk -7.1
set track_left [expr {$array_right + 0.6}]
foreach net $below_nets {
    set y $below_y($net)
    draw metal3 [expr {$net eq "clamp" ? $switch_left : $track_left}] [expr {$y - 0.15}] $switch_right [expr {$y + 0.15}]
}
foreach net $above_nets {
    set y $above_y($net)
    draw metal3 $track_left [expr {$y - 0.15}] $switch_right [expr {$y + 0.15}]
    if {$net ne "rep"} {
        pin $net metal3 [expr {$track_left + 0.2}] $y
    }
}
pin vss metal3 [expr {$track_left + 0.2}] $below_y(vss)

proc track_via {x y} {
    draw via3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
foreach net {vdd iref idrv g0 g1 g2 g3 rep} {
    set x $trunk($net)
    if {$net in {idrv rep}} {
        set low [expr {$array_bottom - 1.5}]
    } else {
        set low [expr {$below_y($net) - 0.15}]
        track_via $x $below_y($net)
    }
    draw metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $array_top
}
track_via $replica_trunk $below_y(rep)
track_via $replica_trunk $above_y(rep)
track_via $vss_trunk $below_y(vss)
pin vdd metal4 $trunk(vdd) [expr {$array_top - 1.0}]
pin iref metal4 $trunk(iref) [expr {$array_top - 1.0}]
pin idrv metal4 $trunk(idrv) [expr {$array_top - 1.0}]

# rep runs down past the lower half to the clamp, vss from the replica's line to the switch row
draw metal4 -5.6 [expr {$below_y(rep) - 0.15}] -4.4 -7.0
draw metal4 -7.4 [expr {$below_y(vss) - 0.15}] -6.8 -8.2
draw via3 -7.4 -8.6 -6.8 -8.2

# array's rep to the replica
set y 2.0
draw metal5 [expr {$trunk(rep) - 0.3}] [expr {$y - 0.5}] -4.4 [expr {$y + 0.5}]
draw via4 [expr {$trunk(rep) - 0.3}] [expr {$y - 0.5}] [expr {$trunk(rep) + 0.3}] [expr {$y + 0.5}]
draw via4 -5.6 [expr {$y - 0.5}] -4.4 [expr {$y + 0.5}]

# GATE LINE CAPACITOR
# Above the upper half, top plate on the gate line (iref trunk) and bottom plate on the shunt track
set kick_cap [generate sg13g2::cap_cmim ckick w $kick_cap_side l $kick_cap_side]
set kick_y [expr {$row_p + 7.0 + $kick_cap_side / 2.0}]
set plate [expr {$kick_cap_side / 2.0 + 0.6}]
put $kick_cap $stack_mid $kick_y

set y [expr {$kick_y - 8.0}]
draw metal5 -3.2 [expr {$y - 1.5}] [expr {$stack_mid - $plate + 0.5}] [expr {$y + 1.5}]
draw metal5 -3.2 [expr {$above_y(shunt) - 0.15}] -2.2 [expr {$y + 1.5}]
vias 3 5 -3.2 [expr {$above_y(shunt) - 0.15}] -2.2 [expr {$above_y(shunt) + 0.15}]

set y [expr {$kick_y + 8.0}]
set x $trunk(iref)
draw metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] $stack_mid [expr {$y + 1.5}]
draw via5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
draw via4 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 1.0}]

select top cell
puts "core box [box values]"
gds write $output
puts "core written"
