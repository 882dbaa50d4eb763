# att_core layout from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/att_core.tcl

set out build/layout
file mkdir $out
drc off
snap internal
load att_core -force

proc u {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# a via with its two metals, centred on (x, y)
proc via {type x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set h [expr {$size / 2.0}]
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    foreach layer $layers { rect $layer [expr {$x - $h - 0.06}] [expr {$y - $h - 0.06}] [expr {$x + $h + 0.06}] [expr {$y + $h + 0.06}] }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc label_port {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

proc place {generator name x y parameters} {
    box values [u $x] [u $y] [u $x] [u $y]
    set p [sky130::${generator}_defaults]
    foreach {key value} $parameters { dict set p $key $value }
    magic::gencell sky130::$generator $name {*}$p
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# resistor array
# 40 columns by 11 rows of 2 kOhm units with a ring of dummies; the rows of each bit
# mirror about the middle row, so a linear gradient moves every ratio alike
set columns 40
set rows 11
set pitch_x 1.89
set pitch_y 12.16
set array [place sky130_fd_pr__res_high_po_1p41 xr 0 0 [list l 7.48 nx [expr {$columns + 2}] m [expr {$rows + 2}]]]
lassign $array ax1 ay1 ax2 ay2
set cx [expr {floor(round(($ax1 + $ax2) * 200) / 2.0) / 200.0}]
set cy [expr {floor(round(($ay1 + $ay2) * 200) / 2.0) / 200.0}]

proc column_x {i} { expr {$::cx + ($i - ($::columns + 1) / 2.0) * $::pitch_x} }
proc row_y {j} { expr {$::cy + ($j - ($::rows + 2) / 2.0) * $::pitch_y} }

# units of each group, with the two nets they join
set group_nets {
    Rs {in p0} Rt {term cm}
    Rb1a {m1 p0} Rb1b {p1 m1} Rb1s1a {m1 b1s_0} Rb1s1b {b1s_0 b1s_1} Rb1s2 {b1s_1 b1s_2} Rb1s3 {b1s_2 x1}
    Rb4a1 {p1 b4a_0} Rb4a2 {b4a_0 m4} Rb4b1 {m4 b4b_0} Rb4b2 {b4b_0 p2} Rb4s1 {m4 b4s_0} Rb4s2 {b4s_0 b4s_1} Rb4s3 {b4s_1 x4}
    Rb8a1 {p2 b8a_0} Rb8a2 {b8a_0 m8} Rb8b1 {m8 b8b_0} Rb8b2 {b8b_0 p3} Rb8s1 {m8 b8s_0} Rb8s2 {b8s_0 b8s_1} Rb8s3 {b8s_1 x8}
    Rb2a1 {p3 m2} Rb2b1 {m2 term} Rb2s1 {m2 b2s_0} Rb2s2 {b2s_0 x2}
}

# nets on the upper pads of each kind of row; the others are on the lower pads
set upper_nets {
    bit1a {m1 in b1s_1 x1} bit1b {m1 in b1s_0 b1s_2}
    bit4 {m4 p1 p2 b4s_1} bit8 {m8 p2 p3 b8s_1}
    bit2 {m2 x2 cm}
}

# row contents, split between mirrored rows
set row_groups {
    bit1a {Rb1a 14 Rb1b 13 Rb1s1a 1 Rb1s2 5 Rb1s3 6 Rs 1}
    bit1b {Rb1a 13 Rb1b 14 Rb1s1b 1 Rb1s2 4 Rb1s3 7 Rs 1}
    bit4a {Rb4a1 9 Rb4a2 8 Rb4b1 9 Rb4b2 8 Rb4s1 1 Rb4s2 2 Rb4s3 2}
    bit4b {Rb4a1 8 Rb4a2 9 Rb4b1 8 Rb4b2 9 Rb4s1 1 Rb4s2 1 Rb4s3 2}
    bit8a {Rb8a1 3 Rb8a2 12 Rb8b1 2 Rb8b2 12 Rb8s1 2 Rb8s2 3 Rb8s3 5}
    bit8b {Rb8a1 2 Rb8a2 12 Rb8b1 3 Rb8b2 12 Rb8s1 2 Rb8s2 2 Rb8s3 5}
    bit2a {Rb2a1 17 Rb2b1 16 Rb2s2 7}
    bit2m {Rb2a1 16 Rb2b1 16 Rb2s1 1 Rb2s2 5 Rt 2}
    bit2b {Rb2a1 16 Rb2b1 17 Rb2s2 7}
}

# units spread evenly along the row, each group in proportion
proc interleave {groups} {
    set keyed {}
    set index 0
    foreach {group count} $groups {
        for {set k 0} {$k < $count} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $count}] $index $group]
        }
        incr index
    }
    set sequence {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] { lappend sequence [lindex $item 2] }
    return $sequence
}

# a row of interleaved units as {upper lower} net pairs
proc bit_row {kind upper} {
    set units {}
    foreach group [interleave [dict get $::row_groups $kind]] {
        lassign [dict get $::group_nets $group] a b
        if {$a in $upper} { lappend units [list $a $b] } else { lappend units [list $b $a] }
    }
    return $units
}

# a series chain from first to last, its inner nodes joined pad to pad
proc chain {nodes first_upper} {
    set units {}
    set upper $first_upper
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        if {$upper} { lappend units [list $a $b] } else { lappend units [list $b $a] }
        set upper [expr {!$upper}]
    }
    return $units
}

proc parallel {count upper lower} { lrepeat $count [list $upper $lower] }

proc nodes {first prefix from to last} {
    set list [list $first]
    for {set k $from} {$k <= $to} {incr k} { lappend list ${prefix}$k }
    if {$last ne ""} { lappend list $last }
    return $list
}

# trims: 39 in series, 19 in series with 2, 9 in series with 3 and 4
set t0 [nodes n80 t0_ 0 37 x8]
set trim_a [concat [chain [lrange $t0 0 20] 1] \
    [chain [nodes n82 t2_ 0 8 ""] 1] [parallel 3 t2_9 t2_8] [parallel 4 t2_9 x8]]
set trim_b [concat [chain [lrange $t0 20 end] 1] \
    [chain [nodes n81 t1_ 0 18 ""] 0] [parallel 2 t1_18 x8]]

set row_units [list \
    [bit_row bit2a [dict get $upper_nets bit2]] \
    [bit_row bit1a [dict get $upper_nets bit1a]] \
    [bit_row bit4a [dict get $upper_nets bit4]] \
    [bit_row bit8a [dict get $upper_nets bit8]] \
    $trim_a \
    [bit_row bit2m [dict get $upper_nets bit2]] \
    $trim_b \
    [lreverse [bit_row bit8b [dict get $upper_nets bit8]]] \
    [lreverse [bit_row bit4b [dict get $upper_nets bit4]]] \
    [lreverse [bit_row bit1b [dict get $upper_nets bit1b]]] \
    [lreverse [bit_row bit2b [dict get $upper_nets bit2]]]]

# the whole grid, ring included, as {upper lower} per unit
set grid {}
for {set j 0} {$j < $rows + 2} {incr j} {
    set line {}
    for {set i 0} {$i < $columns + 2} {incr i} {
        if {$j == 0 || $j == $rows + 1 || $i == 0 || $i == $columns + 1} {
            lappend line {vss vss}
        } else {
            set unit [lindex $row_units [expr {$j - 1}] [expr {$i - 1}]]
            lappend line [expr {$unit eq "" ? {vss vss} : $unit}]
        }
    }
    lappend grid $line
}

proc local_net {net} { expr {[regexp {^t[0-2]_[0-9]+$} $net] && $net ne "t0_19"} }

set left_buses {in p0 b1s_0 b1s_1 b1s_2 b4a_0 b4b_0 b4s_0 b4s_1 b8a_0 b8b_0 b8s_0 b8s_1 t0_19 b2s_0}
set right_buses {m1 p1 x1 m4 p2 x4 m8 p3 x8 n80 n81 n82 m2 term x2 cm}
set pad_half 0.655
set bus_pitch 1.8
set bus_width 1.0
set track_width 1.0
set track_pitch 1.4

proc bus_x {net} {
    set k [lsearch $::left_buses $net]
    if {$k >= 0} { return [expr {[column_x 0] - $::pad_half - 2.0 - $k * $::bus_pitch}] }
    set k [lsearch $::right_buses $net]
    if {$k < 0} { error "net $net has no bus" }
    return [expr {[column_x [expr {$::columns + 1}]] + $::pad_half + 2.0 + $k * $::bus_pitch}]
}

# pads, straps and jumpers of every unit
set track_rows {}
for {set j 0} {$j < $rows + 2} {incr j} {
    set base [row_y $j]
    set lower_pad [list [expr {$base + 0.29}] [expr {$base + 2.395}]]
    set upper_pad [list [expr {$base + 9.765}] [expr {$base + 11.87}]]
    set line [lindex $grid $j]

    # tracks of this row, upper nets from the top down and lower nets from the bottom up
    set tracks {}
    set upper_list {}
    set lower_list {}
    foreach unit $line {
        lassign $unit up lo
        if {$up ne "vss" && ![local_net $up] && $up ni $upper_list} { lappend upper_list $up }
        if {$lo ne "vss" && ![local_net $lo] && $lo ni $lower_list} { lappend lower_list $lo }
    }
    set k 0
    foreach net $upper_list {
        dict set tracks up:$net [expr {$base + 11.87 - $track_width / 2.0 - $k * $track_pitch}]
        incr k
    }
    set k 0
    foreach net $lower_list {
        dict set tracks lo:$net [expr {$base + 0.29 + $track_width / 2.0 + $k * $track_pitch}]
        incr k
    }

    for {set i 0} {$i < $columns + 2} {incr i} {
        set x [column_x $i]
        lassign [lindex $line $i] up lo

        if {$up eq "vss" && $lo eq "vss"} {
            rect metal1 [expr {$x - 0.2}] $base [expr {$x + 0.2}] [expr {$base + $pitch_y}]
        }

        if {$i < $columns + 1} {
            set next [lindex $line [expr {$i + 1}]]
            set x2 [column_x [expr {$i + 1}]]
            if {[lindex $next 0] eq $up} { rect metal1 [expr {$x + $pad_half}] {*}[lindex $upper_pad 0] [expr {$x2 - $pad_half}] [lindex $upper_pad 1] }
            if {[lindex $next 1] eq $lo} { rect metal1 [expr {$x + $pad_half}] [lindex $lower_pad 0] [expr {$x2 - $pad_half}] [lindex $lower_pad 1] }
        }

        if {[dict exists $tracks up:$up]} {
            set y [dict get $tracks up:$up]
            rect metal1 [expr {$x - $pad_half}] [expr {$y - $track_width / 2.0}] [expr {$x - $pad_half + 0.4}] [lindex $upper_pad 0]
            foreach dy {-0.25 0.25} { via via1 [expr {$x - $pad_half + 0.2}] [expr {$y + $dy}] }
            dict lappend track_rows $up [list $x $y]
        }
        if {[dict exists $tracks lo:$lo]} {
            set y [dict get $tracks lo:$lo]
            rect metal1 [expr {$x + $pad_half - 0.4}] [lindex $lower_pad 1] [expr {$x + $pad_half}] [expr {$y + $track_width / 2.0}]
            foreach dy {-0.25 0.25} { via via1 [expr {$x + $pad_half - 0.2}] [expr {$y + $dy}] }
            dict lappend track_rows $lo [list $x $y]
        }
    }
}

# tracks to their buses
set bus_span {}
dict for {net points} $track_rows {
    set bx [bus_x $net]
    foreach y [lsort -unique -real [lmap p $points {lindex $p 1}]] {
        set xs [lmap p $points {if {[lindex $p 1] == $y} {lindex $p 0} else continue}]
        set far [expr {$bx < $cx ? [tcl::mathfunc::max {*}$xs] + $pad_half : [tcl::mathfunc::min {*}$xs] - $pad_half}]
        set near [expr {$bx < $cx ? $bx - 0.5 : $bx + 0.5}]
        rect metal2 $near [expr {$y - $track_width / 2.0}] $far [expr {$y + $track_width / 2.0}]
        foreach dx {-0.24 0.24} { foreach dy {-0.24 0.24} { via via2 [expr {$bx + $dx}] [expr {$y + $dy}] } }
        dict lappend bus_span $net $y
    }
}
# the cm bus is the outermost and widens outwards, to keep Rt's return low
set cm_bus_width 4.0
proc draw_bus {net {extra {}}} {
    set ys [concat [dict get $::bus_span $net] $extra]
    set bx [bus_x $net]
    set right [expr {$bx + ($net eq "cm" ? $::cm_bus_width - $::bus_width / 2.0 : $::bus_width / 2.0)}]
    rect metal3 [expr {$bx - $::bus_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] $right [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
foreach net $left_buses { draw_bus $net }

# dummies to the guard ring
foreach i [list 0 [expr {$columns + 1}]] side {-1 1} {
    set x [column_x $i]
    set ring [expr {$x + $side * ($pad_half + 0.615)}]
    for {set j 0} {$j < $rows + 2} {incr j} {
        set y [expr {[row_y $j] + 1.34}]
        via mcon $ring $y
        rect metal1 $x [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
    }
}
# switches, gate resistors, drivers and capacitors in one row below the array, tops aligned, joined
# through a channel of metal4 tracks by metal3 stubs that rise from every pin
set pins {}
set device_gap 2.0
set channel_height 34.0
set device_height 25.0
set channel_top [expr {$ay1 - 2.0}]
set device_y [expr {$channel_top - $channel_height - $device_height}]

proc pin {net x y} { lappend ::pins [list $net $x $y] }

# magic keeps no via2 on a via1, so the two stand 0.5 um apart
proc up_from_metal1 {net x y} {
    via via1 $x $y
    via via2 $x [expr {$y + 0.5}]
    rect metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.5}]
    pin $net $x [expr {$y + 0.5}]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {floor(round(($x1 + $x2) * 200) / 2.0) / 200.0}] [expr {floor(round(($y1 + $y2) * 200) / 2.0) / 200.0}]
}

# the generators reuse a cell whose parameters hash alike, so check what was placed
proc check_mos {name box w nf} {
    lassign $box x1 y1 x2 y2
    if {abs($y2 - $y1 - $w - 2.15) > 0.1 || abs($x2 - $x1 - $nf * 0.48 - 1.65) > 0.1} {
        error "$name was placed as another size, [format %.2f [expr {$x2 - $x1}]] by [format %.2f [expr {$y2 - $y1}]] um"
    }
}

# the next free x, jumping the right buses where they come down into the channel
proc next_x {width} {
    set x $::cursor
    if {$x < $::bus_right + 2.0 && $x + $width > $::bus_left - 2.0} { set x [expr {$::bus_right + 2.0}] }
    return $x
}

# gate bars over the poly pads, joined by a strap outside the ring; returns the gate's column
proc gate_strap {net cx cy w half} {
    set top [expr {$cy + $w / 2.0 + 0.16}]
    set bottom [expr {$cy - $w / 2.0 - 0.16}]
    set left [expr {$cx - $half - 1.2}]
    rect metal1 $left $top [expr {$cx + $half - 0.1}] [expr {$top + 0.23}]
    rect metal1 $left $bottom [expr {$cx + $half - 0.1}] [expr {$bottom - 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.4}] [expr {$top + 0.23}]
    set gx [expr {$left + 0.2}]
    up_from_metal1 $net $gx $cy
    return $gx
}

# body from the top of the guard ring to a column at bx
proc body_tie {net x2 y2 bx} {
    set ring [expr {$y2 - 0.265}]
    set tie [expr {$x2 - 0.48}]
    via mcon $tie $ring
    rect metal1 $tie [expr {$ring - 0.145}] $bx [expr {$ring + 0.145}]
    up_from_metal1 $net $bx $ring
}

# a multi-finger mos with its gate, source, drain and body brought to stub columns
proc mos {generator name w nf gate source drain body} {
    set x [next_x [expr {$nf * 0.48 + 3.5}]]
    set y [expr {$::device_y + $::device_height - $w - 2.6}]
    set box [place $generator $name $x $y [list w $w l 0.15 nf $nf]]
    check_mos $name $box $w $nf
    lassign $box x1 y1 x2 y2
    lassign [centre $box] cx cy
    set half [expr {$nf * 0.24}]

    set gx [gate_strap $gate $cx $cy $w $half]

    # sources on a lower metal2 bar, drains on an upper one
    set offset [expr {max($w / 4.0, 0.3)}]
    set sy [expr {$cy - $offset}]
    set dy [expr {$cy + $offset}]
    set bar [expr {max(0.19, min($offset - 0.08, 1.5))}]
    set rows [expr {$bar > 1.0 ? 3 : 1}]
    for {set s 0} {$s <= $nf} {incr s} {
        set sx [expr {$cx + ($s - $nf / 2.0) * 0.48}]
        for {set r 0} {$r < $rows} {incr r} {
            set shift [expr {($r - ($rows - 1) / 2.0) * 0.9}]
            if {$s % 2 == 0} { via via1 $sx [expr {$sy + $shift}] } else { via via1 $sx [expr {$dy + $shift}] }
        }
    }

    # stub columns every 0.9 um, sources and drains taking turns
    set sources {}
    set drains {}
    for {set k 1} {$k <= 2 || $gx + 0.9 * $k <= $cx + $half} {incr k} {
        if {$k % 2} { lappend sources [expr {$gx + 0.9 * $k}] } else { lappend drains [expr {$gx + 0.9 * $k}] }
    }
    set bx [expr {$gx + 0.9 * $k}]
    foreach net [list $source $drain] y [list $sy $dy] columns [list $sources $drains] {
        set from [expr {min($cx - $half, [lindex $columns 0]) - 0.25}]
        set to [expr {max($cx + $half, [lindex $columns end]) + 0.25}]
        rect metal2 $from [expr {$y - $bar}] $to [expr {$y + $bar}]
        foreach column $columns {
            via via2 $column $y
            pin $net $column $y
        }
    }

    body_tie $body $x2 $y2 $bx

    set ::cursor [expr {max($x2, $bx + 0.2) + $::device_gap}]
    dict set ::placed $name [list $x1 $y1 [expr {max($x2, $bx + 0.2)}] $y2]
}

# a shunt switch under the cm strap: cm on the upper bar and up through a metal3 sheet as wide
# as the device, the arm's node out on the lower bar to a column at the right
proc shunt {name w nf gate drain} {
    set x [next_x [expr {$nf * 0.48 + 4.4}]]
    set y [expr {$::device_y + $::device_height - $w - 2.6}]
    set box [place sky130_fd_pr__nfet_01v8_lvt $name $x $y [list w $w l 0.15 nf $nf]]
    check_mos $name $box $w $nf
    lassign $box x1 y1 x2 y2
    lassign [centre $box] cx cy
    set half [expr {$nf * 0.24}]

    set gx [gate_strap $gate $cx $cy $w $half]

    set offset [expr {$w / 4.0}]
    set sy [expr {$cy + $offset}]
    set dy [expr {$cy - $offset}]
    set bar [expr {min($offset - 0.08, 1.5)}]
    for {set s 0} {$s <= $nf} {incr s} {
        set sx [expr {$cx + ($s - $nf / 2.0) * 0.48}]
        foreach shift {-0.9 0 0.9} {
            if {$s % 2 == 0} { via via1 $sx [expr {$sy + $shift}] } else { via via1 $sx [expr {$dy + $shift}] }
        }
    }

    set dx [expr {$cx + $half + 0.9}]
    set sheet_left [expr {$gx + 0.7}]
    set sheet_right [expr {$dx - 0.7}]
    rect metal2 $sheet_left [expr {$sy - $bar}] $sheet_right [expr {$sy + $bar}]
    rect metal2 $sheet_left [expr {$dy - $bar}] [expr {$dx + 0.25}] [expr {$dy + $bar}]
    via via2 $dx $dy
    pin $drain $dx $dy
    for {set vx [expr {$sheet_left + 0.35}]} {$vx <= $sheet_right - 0.35} {set vx [expr {$vx + 0.7}]} {
        for {set vy [expr {$sy - $bar + 0.3}]} {$vy <= $sy + $bar - 0.3} {set vy [expr {$vy + 0.7}]} { via via2 $vx $vy }
    }
    lappend ::sheets [list $sheet_left $sheet_right [expr {$sy - $bar}]]

    set bx [expr {$dx + 0.9}]
    body_tie vss $x2 $y2 $bx

    set ::cursor [expr {max($x2, $bx + 0.2) + $::device_gap}]
    dict set ::placed $name [list $x1 $y1 [expr {max($x2, $bx + 0.2)}] $y2]
}

# gate resistor units in a row, {upper lower} nets each; nets named *_<digit> are inner nodes
proc resistors {name units} {
    set count [llength $units]
    set x [next_x [expr {$count * 1.89 + 4.0}]]
    set y [expr {$::device_y + $::device_height - 13.8}]
    set box [place sky130_fd_pr__res_high_po_1p41 $name [expr {$x + 1.2}] $y [list l 7.48 nx $count m 1]]
    lassign $box x1 y1 x2 y2
    lassign [centre $box] cx cy
    set base [expr {$cy - $::pitch_y / 2.0}]
    set pad_y [list [expr {$base + 10.8175}] [expr {$base + 1.3425}]]
    set pinned {}
    for {set i 0} {$i < $count} {incr i} {
        set ux [expr {$cx + ($i - ($count - 1) / 2.0) * $::pitch_x}]
        foreach net [lindex $units $i] y $pad_y side {-1 1} pad [list {9.765 11.87} {0.29 2.395}] {
            if {$i + 1 < $count && [lindex $units [expr {$i + 1}] [expr {$side < 0 ? 0 : 1}]] eq $net} {
                rect metal1 [expr {$ux + $::pad_half}] [expr {$base + [lindex $pad 0]}] [expr {$ux + $::pitch_x - $::pad_half}] [expr {$base + [lindex $pad 1]}]
            }
            if {![regexp {_[0-9]+$} $net] && $net ni $pinned} {
                set px [expr {$ux + $side * 0.45}]
                set py [expr {$y - $side * 1.36}]
                rect metal1 [expr {$px - 0.19}] $y [expr {$px + 0.19}] $py
                up_from_metal1 $net $px $py
                lappend pinned $net
            }
        }
    }

    # guard ring to vss on the left
    set first [expr {$cx - ($count - 1) / 2.0 * $::pitch_x}]
    set ring [expr {$first - $::pad_half - 0.615}]
    set tie [expr {$first - 1.72}]
    set y [expr {$base + 1.34}]
    via mcon $ring $y
    rect metal1 $tie [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
    up_from_metal1 vss $tie $y

    set ::cursor [expr {$x2 + $::device_gap}]
    dict set ::placed $name [list [expr {min($x1, $tie - 0.2)}] $y1 $x2 $y2]
}

# a mim capacitor, top plate out on metal4 above the bottom plate and down to metal3
proc mim {name size top bottom} {
    set x [next_x [expr {$size + 2.0}]]
    set y [expr {$::device_y + $::device_height - $size - 4.0}]
    set box [place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $size l $size]]
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set tx [expr {$cx - $size / 4.0}]
    set bx [expr {$cx + $size / 4.0}]
    rect metal4 [expr {$tx - 0.5}] [expr {$y2 - 1.0}] [expr {$tx + 0.5}] [expr {$y2 + 2.0}]
    via via3 $tx [expr {$y2 + 1.6}]
    pin $top $tx [expr {$y2 + 1.6}]
    rect metal3 [expr {$bx - 0.25}] [expr {$y2 - 0.5}] [expr {$bx + 0.25}] $y2
    pin $bottom $bx [expr {$y2 - 0.25}]
    set ::cursor [expr {$x2 + $::device_gap}]
    dict set ::placed $name [list $x1 $y1 $x2 [expr {$y2 + 2.0}]]
}

set bus_left [expr {[bus_x [lindex $right_buses 0]] - $bus_width / 2.0}]
set bus_right [expr {[bus_x cm] + $cm_bus_width - $bus_width / 2.0}]
set cursor [expr {[column_x 0] + 2.5}]
set placed {}
set sheets {}

# trim switches and their drivers
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
foreach k {0 1 2} {
    mos $pfet Pt$k 2 1 t8$k gt$k vdd vdd
    mos $nfet Nt$k 1 1 t8$k gt$k vss vss
}
foreach k {0 1 2} { mos $lvt Mt$k 2 1 gt$k n8$k m8 vss }

# bit 8 series switch and its driver
mos $pfet P8b 4 4 a3 vdd d8b vdd
mos $nfet N8b 4 2 a3 vss d8b vss
mos $pfet P8 4 1 d8b vdd d8 vdd
mos $nfet N8 2 1 d8b vss d8 vss
resistors Rg8se {{g8se d8b} {g8se d8b}}
mos $lvt M8se 20 16 g8se p3 p2 vss

# bit 4 series switch and its driver
mos $lvt M4se 20 16 g4se p2 p1 vss
resistors Rg4se {{g4se d4b} {g4se d4b}}
mos $pfet P4b 4 4 a2 vdd d4b vdd
mos $nfet N4b 4 2 a2 vss d4b vss
mos $pfet P4 4 1 d4b vdd d4 vdd
mos $nfet N4 2 1 d4b vss d4 vss

# shunt switches side by side under the cm strap
resistors Rg8sh {{d8 g8sh}}
resistors Rg4sh {{d4 g4sh_0} {g4sh g4sh_0}}
set shunts_from $cursor
# written 10.0 because 10 hashes like the series switches and the generator would reuse their cell
shunt M8sh 10.0 12 g8sh x8
shunt M4sh 10 6 g4sh x4
shunt M2sh 10 6 g2sh x2
shunt M1sh 10 3 g1sh x1
set shunts_to [expr {$cursor - $device_gap}]
resistors Rg2sh {{d2 g2sh_0} {g2sh g2sh_0}}
resistors Rg1sh {{d1 g1sh_0} {g1sh_1 g1sh_0} {g1sh_1 g1sh_2} {g1sh g1sh_2}}

# bit 2 and bit 1 drivers
mos $pfet P2b 2 1 a1 vdd d2b vdd
mos $nfet N2b 1 1 a1 vss d2b vss
mos $pfet P2 4 1 d2b vdd d2 vdd
mos $nfet N2 2 1 d2b vss d2 vss
mos $pfet P1b 2 1 a0 vdd d1b vdd
mos $nfet N1b 1 1 a0 vss d1b vss
mos $pfet P1 4 1 d1b vdd d1 vdd
mos $nfet N1 2 1 d1b vss d1 vss

# coupling capacitors, top plate on the m node, with the wider spacing that mim
# plates keep from unrelated metal3
set cursor [expr {$cursor + 1.5}]
set device_gap 3.5
mim Cc8 22 m8 x8
mim Cc4 16 m4 x4
mim Cc2 17.1 m2 x2
mim Cc1 13 m1 x1

# vss of the array from a dummy strap of its bottom row
set vss_column [column_x 0]
via via1 $vss_column [expr {[row_y 0] + 6.0}]
via via2 $vss_column [expr {[row_y 0] + 6.0}]
pin vss $vss_column [expr {[row_y 0] + 6.0}]

# array buses into the channel
foreach net $right_buses {
    if {[lsearch -index 0 $pins $net] >= 0 || $net eq "cm"} { pin $net [bus_x $net] $channel_top }
}

# no two stub columns closer than a stub and its spacing
set stub_columns [lsort -real -index 1 $pins]
for {set k 1} {$k < [llength $stub_columns]} {incr k} {
    lassign [lindex $stub_columns [expr {$k - 1}]] net_a xa
    lassign [lindex $stub_columns $k] net_b xb
    set least 0.85
    foreach net [list $net_a $net_b] x [list $xa $xb] {
        if {$net in $right_buses && $x == [bus_x $net]} { set least 1.1 }
    }
    if {$xb - $xa < $least && !($net_a eq $net_b && $xb == $xa)} { error "stub columns of $net_a and $net_b at $xa and $xb" }
}

# tracks by left edge, cm apart as a strap under all of them
set spans {}
foreach item $pins {
    lassign $item net x
    if {$net eq "cm"} continue
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set track_pitch4 1.4
set track_width4 0.8
set track_ends {}
set track_of {}
foreach net [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]] {
    lassign [dict get $spans [lindex $net 0]] lo hi
    set t 0
    while {$t < [llength $track_ends] && [lindex $track_ends $t] > $lo - 1.5} { incr t }
    if {$t == [llength $track_ends]} { lappend track_ends $hi } else { lset track_ends $t $hi }
    dict set track_of [lindex $net 0] [expr {$channel_top - 0.4 - $t * $track_pitch4}]
}
set strap_width 10.0
set strap_top [expr {$channel_top - [llength $track_ends] * $track_pitch4 - 0.2}]
set strap_bottom [expr {$strap_top - $strap_width}]
set cm_y [expr {$strap_top - 0.6}]
dict set track_of cm $cm_y

# every device and its stubs below the channel
dict for {name box} $placed { puts "placed $name $box" }
puts "channel: [llength $track_ends] tracks, [format %.1f [expr {$strap_bottom - [tcl::mathfunc::max {*}[lmap {n b} $placed {lindex $b 3}]]}]] um spare"
dict for {name box} $placed {
    if {[lindex $box 3] > $strap_bottom - 1.0} { error "$name reaches the channel: raise channel_height" }
}

# tracks
dict for {net span} $spans {
    lassign $span lo hi
    set y [dict get $track_of $net]
    rect metal4 [expr {$lo - 0.5}] [expr {$y - $track_width4 / 2.0}] [expr {$hi + 0.5}] [expr {$y + $track_width4 / 2.0}]
}
set cm_columns [lmap item $pins {if {[lindex $item 0] eq "cm"} {lindex $item 1} else continue}]
foreach sheet $sheets { lappend cm_columns {*}[lrange $sheet 0 1] }
rect metal4 [expr {[tcl::mathfunc::min {*}$cm_columns] - 0.5}] $strap_bottom [expr {[tcl::mathfunc::max {*}$cm_columns] + 0.5}] $strap_top
rect metal4 [expr {$shunts_from - 1.0}] $strap_bottom $shunts_to $strap_top
foreach sheet $sheets {
    lassign $sheet left right low
    rect metal3 $left $low $right [expr {$strap_top - 0.2}]
    for {set vx [expr {$left + 0.4}]} {$vx <= $right - 0.4} {set vx [expr {$vx + 0.8}]} {
        for {set vy [expr {$strap_bottom + 0.4}]} {$vy <= $strap_top - 0.4} {set vy [expr {$vy + 0.8}]} { via via3 $vx $vy }
    }
    puts "cm sheet: x [format %.2f $left] to [format %.2f $right], y [format %.2f $low] to the strap"
}
puts "cm strap: x [format %.2f [expr {$shunts_from - 1.0}]] to [format %.2f $shunts_to], y [format %.2f $strap_bottom] to [format %.2f $strap_top]"

# stubs
foreach item $pins {
    lassign $item net x y
    if {[lsearch $right_buses $net] >= 0 && $x == [bus_x $net]} continue
    set ty [dict get $track_of $net]
    rect metal3 [expr {$x - 0.25}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.25}] [expr {max($y, $ty) + 0.2}]
    via via3 $x $ty
}
foreach net $right_buses {
    if {[dict exists $track_of $net] && [lsearch -index 0 $pins $net] >= 0} {
        draw_bus $net [dict get $track_of $net]
        via via3 [bus_x $net] [dict get $track_of $net]
    } else {
        draw_bus $net
    }
}

# ports
label_port in metal3 [bus_x in] [lindex [dict get $bus_span in] 0]
label_port term metal3 [bus_x term] [lindex [dict get $bus_span term] 0]
label_port cm metal4 [expr {($shunts_from + $shunts_to) / 2.0}] [expr {($strap_top + $strap_bottom) / 2.0}]
label_port vss metal1 [column_x 0] [row_y 0]
foreach net {vdd a0 a1 a2 a3 t80 t81 t82} {
    label_port $net metal4 [expr {[lindex [dict get $spans $net] 0] - 0.2}] [dict get $track_of $net]
}

select top cell
cd $out
writeall force
gds write att_core.gds
quit -noprompt
