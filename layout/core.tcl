# SIZES AND COUNTS
set unit_w 10.0                ;# unit PMOS width, um
set unit_l 2.0                 ;# unit PMOS length, um
set master_units 130
set fixed_units 260
set bit_units {8 16 32 64}
set driver_units 164
set array_columns 92           ;# unit columns inside the dummy ring
set pair_count 10              ;# npn13G2 a half
set replica_count 4
set park_count 2
set bypass_count 4             ;# cap_cmim a half
set clamp_fingers 40           ;# 5 um NMOS fingers
set shunt_fingers 8
set switch_fingers {2 4 8 16}  ;# 10 um PMOS fingers of each steering switch, bits 0 to 3
set gate_resistor_l 96.0       ;# rppd, 0.5 um wide
set park_resistors {{0.5 6} {0.5 2.9} {1 2.75} {2 2.6}}  ;# rppd w and l in each bit's parked path
set npn_pitch 6.7
set output build/gds/core.gds

# Reference input and master sink, one device a line:
# kind, finger width, length, fingers, drain, gate, source, body
set reference_devices {
    {nmos 2.5 1 1 nref_s nref vss vss}
    {nmos 10 0.5 2 nref nref nref_s vss}
    {nmos 2.5 1 10 sink_l nref vss vss}
    {nmos 20 0.5 10 sink_u nref sink_l vss}
    {nmos 20 1 10 pbias vcas sink_u vss}
    {nmos 4 4 1 cb_p nref vss vss}
    {pmos 10 2 4 cb_p cb_p vdd vdd}
    {pmos 10 2 4 vcas cb_p vdd vdd}
    {nmos 2.5 4 1 vcas vcas vss vss}
    {pmos 10 2 4 sz pbias vdd vdd}
    {nmos 1 4 1 sz nref vss vss}
    {pmos 10 0.13 6 vss sz pbias vdd}
}
set reference_resistor {1 15}  ;# rppd w and l from iref to nref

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
set rppd_gate [generate sg13g2::rppd rgate w 0.5 l $gate_resistor_l bar 0 guard 0 vias 0]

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

# REPLICA AND PARKED DEVICES
# Each device has its base resistor to its left and its emitter resistor to its right, both below
# the device. Collector and base lines run above the row and below the resistors, rep's for the
# replica and park's for the parked devices at its right, which reach the park trunk beside the
# lower bypass capacitors.
set replica_first [expr {$stack_mid - ($replica_count - 1) / 2.0 * $npn_pitch}]
set replica_last [expr {$replica_first + ($replica_count - 1) * $npn_pitch}]
set park_first [expr {$replica_last + $npn_pitch}]
set park_last [expr {$park_first + ($park_count - 1) * $npn_pitch}]
set park_trunk [expr {$stack_mid + ($bypass_count - 1) / 2.0 * $cap_pitch + 12.2}]
set device_count [expr {$replica_count + $park_count}]
for {set n 0} {$n < $device_count} {incr n} {
    set x [expr {$replica_first + $n * $npn_pitch}]
    put npn13G2 $x 0

    # collector to its line, through a Metal1 tab as in the pair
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
draw metal3 -6.0 4.4 [expr {$replica_last + 2.5}] 5.0
draw metal3 -6.0 -7.9 [expr {$replica_last + 2.5}] -7.5
draw metal3 [expr {$park_first - 2.5}] 4.4 [expr {$park_trunk + 0.3}] 5.0
draw metal3 [expr {$park_first - 2.5}] -7.9 [expr {$park_trunk + 0.3}] -7.5
draw metal3 -8.0 -8.6 [expr {$park_last + 3.8}] -8.2

# substrate tap under the vss line
tap psc [expr {$replica_first - 4.4}] -9.5 [expr {$park_last + 4.4}] -9.3
for {set n 0} {$n <= $device_count} {incr n} {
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
# Every active gate is on pbias. The gate line's tracks lie between vdd tracks, and its trunk at the
# array's edge beside vdd, because the drain lines step at enable and would kick it.
set channel_nets {pbias vdd rep idrv d0 d1 d2 d3}
set gate_nets {vdd pbias vdd}
set trunk_nets {pbias vdd rep idrv d0 d1 d2 d3}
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
array set drain_net {master pbias fixed rep bit0 d0 bit1 d1 bit2 d2 bit3 d3 driver idrv dummy vdd}
array set gate_net {master pbias fixed pbias bit0 pbias bit1 pbias bit2 pbias bit3 pbias driver pbias dummy vdd}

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
set channel_step [expr {($unit_w - 0.8) / ([llength $channel_nets] - 1)}]

for {set row 0} {$row < $rows} {incr row} {
    set bottom [expr {$array_bottom + $row * $unit_pitch_y}]
    set top [expr {$bottom + $unit_w}]
    foreach net $channel_nets {
        set k [lsearch -exact $channel_nets $net]
        set channel_y($net) [expr {$bottom + 0.4 + $k * $channel_step}]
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

# SMALL DEVICE ROWS
# The devices of a row stand on one bottom line. Sources and drains run down to tracks under the
# row, gates up to tracks above it, and each PMOS has its own well with a tap column at its left.
# The caller draws the tracks, as far as each net must reach.
# An NMOS wider than the reach of the row's substrate strip gets its own tap column too: the kit's
# latch-up rule (LU.b) wants every part of N+ Activ in the p-well within 20 um of a substrate tie,
# and the strip lies 8.2 um under the reference row's devices and 9.4 um under the switch row's.
set nmos_tap_width 10.0

proc tap_column {kind width} {
    global nmos_tap_width
    return [expr {$kind eq "pmos" || $width > $nmos_tap_width}]
}

# x past a device: 2 um for a tap column, its fingers, 1.5 um to the next and 1 um more past a well
proc advance {x kind width length fingers} {
    set x [expr {$x + $fingers * ($length + 0.38) + 1.5}]
    if {[tap_column $kind $width]} { set x [expr {$x + 2.0}] }
    if {$kind eq "pmos"} { set x [expr {$x + 1.0}] }
    return $x
}

proc row_width {devices} {
    set x 0.0
    foreach device $devices {
        lassign $device kind width length fingers
        set x [advance $x $kind $width $length $fingers]
    }
    return [expr {$x + 1.0}]
}

proc mos_row {row devices left bottom below_nets above_nets} {
    global below_y above_y
    set tallest 0
    foreach device $devices {
        set tallest [expr {max($tallest, [lindex $device 1])}]
    }
    foreach net $below_nets {
        set below_y($row,$net) [expr {$bottom - 1.0 - [lsearch -exact $below_nets $net] * 0.6}]
    }
    foreach net $above_nets {
        set above_y($row,$net) [expr {$bottom + $tallest + 0.75 + [lsearch -exact $above_nets $net] * 0.6}]
    }

    set x $left
    foreach device $devices {
        lassign $device kind width length fingers drain gate source body
        set cell [generate sg13g2::sg13_lv_$kind device w $width l $length nf $fingers topc 1 botc 0 guard 0 conn_gates 1 viagate 0]
        set pitch [expr {$length + 0.38}]
        set half_width [expr {$fingers * $pitch / 2.0}]
        set next [advance $x $kind $width $length $fingers]
        if {[tap_column $kind $width]} {
            set x [expr {$x + 2.0}]
        }
        set x [expr {$x + $half_width + 0.5}]
        put $cell $x [expr {$bottom + $width / 2.0 + 0.095}]
        set top [expr {$bottom + $width}]

        for {set k 0} {$k <= $fingers} {incr k} {
            set strip_x [expr {$x - $half_width + $k * $pitch}]
            set y $below_y($row,[expr {$k % 2 ? $source : $drain}])
            draw metal2 [expr {$strip_x - 0.1}] [expr {$bottom + $width / 2.0}] [expr {$strip_x + 0.1}] [expr {$y - 0.15}]
            draw via2 [expr {$strip_x - 0.1}] [expr {$y - 0.15}] [expr {$strip_x + 0.1}] [expr {$y + 0.15}]
        }
        # gate contact bar up to the gate's track, through Via1 above the bar
        set pad_x [expr {$x - $half_width + $pitch / 2.0}]
        set y $above_y($row,$gate)
        draw metal1 [expr {$pad_x - 0.15}] [expr {$top + 0.12}] [expr {$pad_x + 0.15}] [expr {$top + 0.95}]
        draw via1 [expr {$pad_x - 0.15}] [expr {$top + 0.65}] [expr {$pad_x + 0.15}] [expr {$top + 0.95}]
        draw metal2 [expr {$pad_x - 0.15}] [expr {$top + 0.35}] [expr {$pad_x + 0.15}] [expr {$y + 0.15}]
        draw via2 [expr {$pad_x - 0.15}] [expr {$y - 0.15}] [expr {$pad_x + 0.15}] [expr {$y + 0.15}]

        if {[tap_column $kind $width]} {
            # tap column to the body net, in the PMOS's own well
            set tap_x [expr {$x - $half_width - 1.2}]
            if {$kind eq "pmos"} {
                draw nwell [expr {$tap_x - 0.6}] [expr {$bottom - 0.31}] [expr {$x + $half_width + 0.46}] [expr {max($top + 0.31, $bottom + 0.9)}]
            }
            tap [expr {$kind eq "pmos" ? "nsc" : "psc"}] [expr {$tap_x - 0.1}] [expr {$bottom + 0.1}] [expr {$tap_x + 0.1}] [expr {max($top - 0.1, $bottom + 0.3)}]
            draw via1 [expr {$tap_x - 0.15}] $bottom [expr {$tap_x + 0.15}] [expr {$bottom + 0.4}]
            set y $below_y($row,$body)
            draw metal2 [expr {$tap_x - 0.15}] [expr {$bottom + 0.4}] [expr {$tap_x + 0.15}] [expr {$y - 0.15}]
            draw via2 [expr {$tap_x - 0.15}] [expr {$y - 0.15}] [expr {$tap_x + 0.15}] [expr {$y + 0.15}]
        }
        set x $next
    }
    set right [expr {$x + 1.0}]

    # substrate tap under the tracks, tied to vss at the right
    set tap_y [expr {$bottom - 1.0 - [llength $below_nets] * 0.6 - 0.6}]
    tap psc [expr {$left + 0.1}] [expr {$tap_y - 0.3}] [expr {$right - 0.1}] [expr {$tap_y - 0.1}]
    draw via1 [expr {$right - 0.8}] [expr {$tap_y - 0.4}] [expr {$right - 0.2}] $tap_y
    draw metal2 [expr {$right - 0.8}] $tap_y [expr {$right - 0.2}] [expr {$below_y($row,vss) + 0.15}]
    draw via2 [expr {$right - 0.8}] [expr {$below_y($row,vss) - 0.15}] [expr {$right - 0.2}] [expr {$below_y($row,vss) + 0.15}]
    return $right
}

proc track {x1 x2 y} {
    draw metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc track_via {x y} {
    draw via3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# STEERING SWITCHES, CLAMP AND SHUNT
# Row A, below the core and right of the array's trunks
set switch_devices {}
for {set bit 0} {$bit < 4} {incr bit} {
    set fingers [lindex $switch_fingers $bit]
    lappend switch_devices [list pmos 10 0.13 $fingers rep gs$bit d$bit vdd]
    lappend switch_devices [list pmos 10 0.13 $fingers pk$bit gk$bit d$bit vdd]
}
lappend switch_devices [list nmos 5 0.13 $shunt_fingers clamp shunt vss vss]
lappend switch_devices [list nmos 5 0.13 $clamp_fingers rep rep clamp vss]

set switch_left -12.0
set switch_bottom -68.0
set switch_below {d0 d1 d2 d3 vdd vss rep park pk0 pk1 pk2 pk3 clamp}
set switch_above {gs0 gk0 gs1 gk1 gs2 gk2 gs3 gk3 shunt rep}
set switch_right [mos_row A $switch_devices $switch_left $switch_bottom $switch_below $switch_above]

# Parked path resistors, standing at the row's right end. Each head reaches Via1 through a Metal1
# tab, the lower one straight down to its switch's track and the upper one beside the body to park.
set x $switch_right
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [lindex $park_resistors $bit] width length
    set cell [generate sg13g2::rppd rpark w $width l $length bar 0 guard 0 vias 0]
    set rx [expr {$x + $width / 2.0 + 0.5}]
    set ry [expr {$switch_bottom + 5.0}]
    set end [expr {$length / 2.0 + 0.2}]
    set riser [expr {$rx + $width / 2.0 + 0.8}]
    put $cell $rx $ry
    draw metal1 [expr {$rx - 0.3}] [expr {$ry - $end}] [expr {$rx + 0.3}] [expr {$ry - $end - 1.1}]
    draw via1 [expr {$rx - 0.3}] [expr {$ry - $end - 0.7}] [expr {$rx + 0.3}] [expr {$ry - $end - 1.1}]
    draw metal2 [expr {$rx - 0.3}] [expr {$ry - $end - 0.7}] [expr {$rx + 0.3}] [expr {$below_y(A,pk$bit) - 0.15}]
    draw via2 [expr {$rx - 0.3}] [expr {$below_y(A,pk$bit) - 0.15}] [expr {$rx + 0.3}] [expr {$below_y(A,pk$bit) + 0.15}]
    draw metal1 [expr {$rx - 0.3}] [expr {$ry + $end}] [expr {$rx + 0.3}] [expr {$ry + $end + 1.1}]
    draw via1 [expr {$rx - 0.3}] [expr {$ry + $end + 0.7}] [expr {$rx + 0.3}] [expr {$ry + $end + 1.1}]
    draw metal2 [expr {$rx - 0.3}] [expr {$ry + $end + 0.7}] [expr {$riser + 0.2}] [expr {$ry + $end + 1.1}]
    draw metal2 [expr {$riser - 0.2}] [expr {$ry + $end + 1.1}] [expr {$riser + 0.2}] [expr {$below_y(A,park) - 0.15}]
    draw via2 [expr {$riser - 0.2}] [expr {$below_y(A,park) - 0.15}] [expr {$riser + 0.2}] [expr {$below_y(A,park) + 0.15}]
    set x [expr {$riser + 1.0}]
}
set switch_right [expr {$x + 0.5}]

# GATE RESISTORS
# Under the array, lying one above the other. Each sits 1.5 um right of the one above it, so the
# Metal2 risers from its heads to the gate and select tracks pass clear of the heads above.
set gate_resistors {
    gs0 selb[0]
    gk0 sel[0]
    gs1 selb[1]
    gk1 sel[1]
    gs2 selb[2]
    gk2 sel[2]
    gs3 selb[3]
    gk3 sel[3]
}
set select_nets {selb[0] sel[0] selb[1] sel[1] selb[2] sel[2] selb[3] sel[3]}
set resistor_end [expr {$gate_resistor_l / 2.0 + 0.2}]
set resistor_right -40.0
set resistor_top [expr {$above_y(A,gs0) - 1.3}]
set select_left [expr {$resistor_right - 2.0 * ($resistor_end + 1.2) - 3.0}]
foreach net $select_nets {
    set select_y($net) [expr {$above_y(A,gs0) + [lsearch -exact $select_nets $net] * 0.6}]
}
set select_right $select_left
set k 0
foreach {gate select} $gate_resistors {
    set y [expr {$resistor_top - $k * 2.0}]
    set x [expr {$resistor_right - $resistor_end - 1.2 + $k * 1.5}]
    getcell $rppd_gate 90 child 0 0 parent $x $y
    foreach side {1 -1} net [list $gate $select] {
        set head [expr {$x + $side * $resistor_end}]
        set outer [expr {$x + $side * ($resistor_end + 1.2)}]
        set riser [expr {$outer - $side * 0.25}]
        if {$side > 0} { set track_y $above_y(A,$net) } else { set track_y $select_y($net) }
        draw metal1 $head [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
        draw via1 [expr {$outer - $side * 0.5}] [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
        draw metal2 [expr {$outer - $side * 0.5}] [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
        draw metal2 [expr {$riser - 0.2}] $y [expr {$riser + 0.2}] [expr {$track_y + 0.15}]
        draw via2 [expr {$riser - 0.2}] [expr {$track_y - 0.15}] [expr {$riser + 0.2}] [expr {$track_y + 0.15}]
        if {$side > 0} {
            set gate_start($net) [expr {$riser - 0.2}]
        } else {
            set select_right [expr {max($select_right, $riser + 0.2)}]
        }
    }
    incr k
}
foreach net $select_nets {
    track $select_left $select_right $select_y($net)
    pin $net metal3 [expr {$select_left + 0.2}] $select_y($net)
}

# REFERENCE INPUT AND MASTER SINK
# Row B, under the array left of the gate resistors. Low enough for its tallest device and gate
# tracks to clear the array's well. Nets that are both a drain and a gate join on Metal4 at its left.
set reference_below {vdd pbias iref}
set reference_above {}
foreach device $reference_devices {
    lassign $device kind width length fingers drain gate source body
    foreach net [list $drain $source $body] {
        if {$net ni $reference_below && $net ne "vss"} { lappend reference_below $net }
    }
    if {$gate ni $reference_above} { lappend reference_above $gate }
}
lappend reference_below vss
set tallest 0
foreach device $reference_devices { set tallest [expr {max($tallest, [lindex $device 1])}] }
set reference_bottom [expr {$array_bottom - 2.0 - 0.75 - [llength $reference_above] * 0.6 - $tallest}]
set reference_left [expr {$select_left - 2.0 - [row_width $reference_devices]}]
set reference_right [mos_row B $reference_devices $reference_left $reference_bottom $reference_below $reference_above]

# Input resistor, standing left of the row. Its heads reach Via1 through Metal1 tabs, the lower one
# down to the iref track and the upper one up to the nref gate track.
lassign $reference_resistor width length
set cell [generate sg13g2::rppd rref w $width l $length bar 0 guard 0 vias 0]
set rx [expr {$reference_left - 2.0}]
set ry [expr {$reference_bottom + $tallest / 2.0}]
set end [expr {$length / 2.0 + 0.2}]
put $cell $rx $ry
draw metal1 [expr {$rx - 0.3}] [expr {$ry - $end}] [expr {$rx + 0.3}] [expr {$ry - $end - 1.1}]
draw via1 [expr {$rx - 0.3}] [expr {$ry - $end - 0.7}] [expr {$rx + 0.3}] [expr {$ry - $end - 1.1}]
draw metal2 [expr {$rx - 0.3}] [expr {$ry - $end - 0.7}] [expr {$rx + 0.3}] [expr {$below_y(B,iref) - 0.15}]
draw via2 [expr {$rx - 0.3}] [expr {$below_y(B,iref) - 0.15}] [expr {$rx + 0.3}] [expr {$below_y(B,iref) + 0.15}]
draw metal1 [expr {$rx - 0.3}] [expr {$ry + $end}] [expr {$rx + 0.3}] [expr {$ry + $end + 1.1}]
draw via1 [expr {$rx - 0.3}] [expr {$ry + $end + 0.7}] [expr {$rx + 0.3}] [expr {$ry + $end + 1.1}]
draw metal2 [expr {$rx - 0.3}] [expr {$ry + $end + 0.7}] [expr {$rx + 0.3}] [expr {$above_y(B,nref) + 0.15}]
draw via2 [expr {$rx - 0.3}] [expr {$above_y(B,nref) - 0.15}] [expr {$rx + 0.3}] [expr {$above_y(B,nref) + 0.15}]

set jumpers {}
foreach net $reference_above {
    if {$net in $reference_below} { lappend jumpers $net }
}
set reference_track_left [expr {$rx - 2.5 - [llength $jumpers]}]
if {$reference_track_left < $array_left + 5.0} { error "the reference row is wider than the room under the array" }
set k 0
foreach net $jumpers {
    set x [expr {$rx - 2.0 - $k}]
    draw metal4 [expr {$x - 0.3}] [expr {$below_y(B,$net) - 0.15}] [expr {$x + 0.3}] [expr {$above_y(B,$net) + 0.15}]
    track_via $x $below_y(B,$net)
    track_via $x $above_y(B,$net)
    incr k
}
foreach net $reference_above {
    track $reference_track_left $reference_right $above_y(B,$net)
}

# TRACKS AND TRUNKS
set replica_trunk -5.0
set vss_trunk -7.1
set track_left [expr {$array_right + 0.6}]
# Only the nets that reach the array's trunks or the vss pin run left of the row. The others must
# leave room for the reference row's tracks, which pass under this row's left end.
foreach net $switch_below {
    set left [expr {$net in {d0 d1 d2 d3 vdd vss} ? $track_left : $switch_left}]
    set right [expr {$net eq "park" ? max($switch_right, $park_trunk + 0.3) : $switch_right}]
    track $left $right $below_y(A,$net)
}
foreach net $switch_above {
    set left [expr {[info exists gate_start($net)] ? $gate_start($net) : $track_left}]
    track $left $switch_right $above_y(A,$net)
}
pin shunt metal3 [expr {$track_left + 0.2}] $above_y(A,shunt)
pin vss metal3 [expr {$track_left + 0.2}] $below_y(A,vss)
foreach net $reference_below {
    if {$net eq "vss"} {
        set right [expr {$vss_trunk + 0.3}]
    } elseif {[info exists trunk($net)]} {
        set right [expr {$trunk($net) + 0.3}]
    } elseif {$net eq "iref"} {
        set right [expr {$rx + 0.3}]
    } else {
        set right $reference_right
    }
    track $reference_track_left $right $below_y(B,$net)
}
pin iref metal3 [expr {$reference_track_left + 0.2}] $below_y(B,iref)

# array trunks down to the rows' tracks
foreach net $trunk_nets {
    set x $trunk($net)
    set low [expr {$array_bottom - 1.5}]
    foreach row {A B} {
        if {[info exists below_y($row,$net)]} {
            track_via $x $below_y($row,$net)
            set low [expr {min($low, $below_y($row,$net) - 0.15)}]
        }
    }
    draw metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $array_top
}
track_via $replica_trunk $below_y(A,rep)
track_via $replica_trunk $above_y(A,rep)
track_via $vss_trunk $below_y(A,vss)
track_via $vss_trunk $below_y(B,vss)
pin vdd metal4 $trunk(vdd) [expr {$array_top - 1.0}]
pin pbias metal4 $trunk(pbias) [expr {$array_top - 1.0}]
pin idrv metal4 $trunk(idrv) [expr {$array_top - 1.0}]

# rep runs down past the lower half to the clamp, vss from the replica's line to both rows
draw metal4 -5.6 [expr {$below_y(A,rep) - 0.15}] -4.4 -7.0
draw metal4 -7.4 [expr {$below_y(B,vss) - 0.15}] -6.8 -8.2
draw via3 -7.4 -8.6 -6.8 -8.2

# park from the parked devices down to the switches, clear of the lower bypass capacitors
draw metal4 [expr {$park_trunk - 0.3}] [expr {$below_y(A,park) - 0.15}] [expr {$park_trunk + 0.3}] 5.0
draw via3 [expr {$park_trunk - 0.3}] 4.4 [expr {$park_trunk + 0.3}] 5.0
draw via3 [expr {$park_trunk - 0.3}] -7.9 [expr {$park_trunk + 0.3}] -7.5
track_via $park_trunk $below_y(A,park)

# array's rep to the replica
set y 2.0
draw metal5 [expr {$trunk(rep) - 0.3}] [expr {$y - 0.5}] -4.4 [expr {$y + 0.5}]
draw via4 [expr {$trunk(rep) - 0.3}] [expr {$y - 0.5}] [expr {$trunk(rep) + 0.3}] [expr {$y + 0.5}]
draw via4 -5.6 [expr {$y - 0.5}] -4.4 [expr {$y + 0.5}]

select top cell
puts "core box [box values]"
gds write $output
puts "core written"
