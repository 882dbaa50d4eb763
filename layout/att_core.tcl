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

set via_layers {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}

# a via with its two metals, centred on (x, y)
proc via {type x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set h [expr {$size / 2.0}]
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    foreach layer [dict get $::via_layers $type] { rect $layer [expr {$x - $h - 0.06}] [expr {$y - $h - 0.06}] [expr {$x + $h + 0.06}] [expr {$y + $h + 0.06}] }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a via area, which magic writes as an array of cuts
proc via_area {type x1 y1 x2 y2} {
    foreach layer [dict get $::via_layers $type] { rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}] }
    rect $type $x1 $y1 $x2 $y2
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
    # the generators do not all put the cell's left edge at the box
    set shift [expr {[u $x] - [lindex $b 0]}]
    if {$shift != 0} {
        move e $shift
        set b [box values]
    }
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
# the unit_metal check reads this box: only the array's units need equal metal, the gate
# resistors below it set no ratio
puts [format "array: %.3f %.3f %.3f %.3f" $ax1 $ay1 $ax2 $ay2]
set cx [expr {floor(round(($ax1 + $ax2) * 200) / 2.0) / 200.0}]
set cy [expr {floor(round(($ay1 + $ay2) * 200) / 2.0) / 200.0}]

proc column_x {i} { expr {$::cx + ($i - ($::columns + 1) / 2.0) * $::pitch_x} }
proc row_y {j} { expr {$::cy + ($j - ($::rows + 2) / 2.0) * $::pitch_y} }

# units of each group, with the two nets they join
set group_nets {
    Rs {in p0} Rt {term cm}
    Rb1a {m1 p0} Rb1b {p1 m1} Rb1s1a {m1 b1s_0} Rb1s1b {b1s_0 b1s_1} Rb1s2 {b1s_1 x1}
    Rb4a1 {p1 b4a_0} Rb4a2 {b4a_0 m4} Rb4b1 {m4 b4b_0} Rb4b2 {b4b_0 p2} Rb4s1 {m4 b4s_0} Rb4s2 {b4s_0 b4s_1} Rb4s3 {b4s_1 x4}
    Rb8a1 {p2 b8a_0} Rb8a2 {b8a_0 m8} Rb8b1 {m8 b8b_0} Rb8b2 {b8b_0 p3} Rb8s1 {m8 b8s_0} Rb8s2 {b8s_0 b8s_1} Rb8s3 {b8s_1 x8}
    Rb2a1 {p3 m2} Rb2b1 {m2 term} Rb2s1 {m2 b2s_0} Rb2s2 {b2s_0 x2}
}

# units of each group as the synthesis quantised them (synth/att_synth.out)
set group_units {
    Rs 2 Rt 2
    Rb1a 32 Rb1b 32 Rb1s1a 1 Rb1s1b 1 Rb1s2 5
    Rb4a1 15 Rb4a2 15 Rb4b1 15 Rb4b2 15 Rb4s1 1 Rb4s2 9 Rb4s3 9
    Rb8a1 5 Rb8a2 21 Rb8b1 5 Rb8b2 21 Rb8s1 4 Rb8s2 6 Rb8s3 7
    Rb2a1 43 Rb2b1 43 Rb2s1 1 Rb2s2 18
}

# groups that each kind of row holds
set row_kinds {
    bit1a {Rs Rb1a Rb1b Rb1s1a Rb1s2}
    bit1b {Rs Rb1a Rb1b Rb1s1b Rb1s2}
    bit4a {Rb4a1 Rb4a2 Rb4b1 Rb4b2 Rb4s1 Rb4s2 Rb4s3}
    bit4b {Rb4a1 Rb4a2 Rb4b1 Rb4b2 Rb4s1 Rb4s2 Rb4s3}
    bit8a {Rb8a1 Rb8a2 Rb8b1 Rb8b2 Rb8s1 Rb8s2 Rb8s3}
    bit8b {Rb8a1 Rb8a2 Rb8b1 Rb8b2 Rb8s1 Rb8s2 Rb8s3}
    bit2a {Rb2a1 Rb2b1 Rb2s2}
    bit2m {Rt Rb2a1 Rb2b1 Rb2s1 Rb2s2}
    bit2b {Rb2a1 Rb2b1 Rb2s2}
}

# nets on the upper pads of each kind of row; the others are on the lower pads
set upper_nets {
    bit1a {m1 in b1s_1} bit1b {m1 in b1s_0 x1}
    bit4a {m4 p1 p2 b4s_1} bit4b {m4 p1 p2 b4s_1}
    bit8a {m8 p2 p3 b8s_1} bit8b {m8 p2 p3 b8s_1}
    bit2a {m2 x2 cm} bit2m {m2 x2 cm} bit2b {m2 x2 cm}
}

# each unit goes to the holding row with the most room left, ties in turn, so the
# mirrored rows of a bit split every group within one unit
proc deal_units {} {
    set room {}
    dict for {kind groups} $::row_kinds { dict set room $kind $::columns }
    set dealt {}
    set turn 0
    dict for {group count} $::group_units {
        set holders {}
        dict for {kind groups} $::row_kinds { if {$group in $groups} { lappend holders $kind } }
        if {$holders eq ""} { error "group $group is in no row" }
        for {set k 0} {$k < $count} {incr k} {
            set best ""
            set n [llength $holders]
            for {set o 0} {$o < $n} {incr o} {
                set kind [lindex $holders [expr {($turn + $o) % $n}]]
                if {$best eq "" || [dict get $room $kind] > [dict get $room $best]} { set best $kind }
            }
            incr turn
            if {[dict get $room $best] <= 0} { error "no room left for the units of $group" }
            dict incr room $best -1
            set have [expr {[dict exists $dealt $best $group] ? [dict get $dealt $best $group] : 0}]
            dict set dealt $best $group [expr {$have + 1}]
        }
    }
    return $dealt
}
set row_groups [deal_units]
dict for {kind groups} $row_groups { puts "row $kind: $groups" }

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
proc bit_row {kind} {
    set upper [dict get $::upper_nets $kind]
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

# trims: 39 in series, 19 in series with 3, 9 in series with 2
set t0 [nodes n80 t0_ 0 37 x8]
set trim_a [concat [chain [lrange $t0 0 21] 1] \
    [chain [nodes n82 t2_ 0 8 ""] 1] [parallel 2 x8 t2_8]]
set trim_b [concat [chain [lrange $t0 21 end] 1] \
    [chain [nodes n81 t1_ 0 18 ""] 0] [parallel 3 t1_18 x8]]

set row_units [list \
    [bit_row bit2a] [bit_row bit1a] [bit_row bit4a] [bit_row bit8a] \
    $trim_a \
    [bit_row bit2m] \
    $trim_b \
    [lreverse [bit_row bit8b]] [lreverse [bit_row bit4b]] [lreverse [bit_row bit1b]] [lreverse [bit_row bit2b]]]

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

proc local_net {net} { expr {[regexp {^t[0-2]_[0-9]+$} $net] && $net ne "t0_20"} }

# row tracks
# Every row has the same four metal2 track slots above and below, and every unit the same two
# metal1 straps down to the last slot, so each unit body sees the same metal. A slot that no
# net takes is tied to vss at the ring. Metal3 over the tracks would halve their resistance,
# but it cost 1.3 MHz of state-0 bandwidth, and the synthesis takes the wiring in.
# Narrow tracks at a close pitch keep the straps short; each strap meets its track with one via1.
set slots 4
set track_width 0.6
set track_pitch 0.75
set pad_half 0.655
set upper_pad {9.765 11.87}
set lower_pad {0.29 2.395}

proc slot_y {side k} {
    if {$side eq "up"} {
        return [expr {[lindex $::upper_pad 1] - $::track_width / 2.0 - $k * $::track_pitch}]
    }
    expr {[lindex $::lower_pad 0] + $::track_width / 2.0 + $k * $::track_pitch}
}
set reach_up [expr {[slot_y up [expr {$slots - 1}]] - $track_width / 2.0}]
set reach_low [expr {[slot_y low [expr {$slots - 1}]] + $track_width / 2.0}]
set array_left [expr {[column_x 0] - $pad_half}]
set array_right [expr {[column_x [expr {$columns + 1}]] + $pad_half}]

# buses beside the array, nearest first; the series path's nets are wide and nearest
set left_buses {p1 p2 p3 in p0 b4a_0 b4b_0 b8a_0 b8b_0 b1s_0 b1s_1 b4s_0 b4s_1 b8s_0 b8s_1 b2s_0 t0_20}
set right_buses {x8 cm m8 x4 m4 x2 x1 term m2 m1 n80 n81 n82}
set bus_widths {p1 1.5 p2 1.5 p3 1.5 x1 1.5 x2 1.5 x4 1.5 x8 1.5 cm 4.0 in 1.0 p0 1.0 term 2.0 m1 2.0 m2 2.0 m4 2.0 m8 2.0}
set bus_gap 0.4
set bus_clearance 2.0

proc bus_width {net} { expr {[dict exists $::bus_widths $net] ? [dict get $::bus_widths $net] : 0.8} }

set bus_x {}
set edge [expr {$array_left - 0.615 - $bus_clearance}]
foreach net $left_buses {
    dict set bus_x $net [expr {$edge - [bus_width $net] / 2.0}]
    set edge [expr {$edge - [bus_width $net] - $bus_gap}]
}
# the extra 7.7 um keeps the upper tier where channel a's tracks pack into its height
set cell_left [expr {$edge - 10.3}]
set edge [expr {$array_right + 0.615 + $bus_clearance}]
foreach net $right_buses {
    dict set bus_x $net [expr {$edge + [bus_width $net] / 2.0}]
    set edge [expr {$edge + [bus_width $net] + $bus_gap}]
}
set cell_right [expr {$edge + 1.0}]

proc bus_side {net} {
    if {$net in $::left_buses} { return left }
    if {$net in $::right_buses} { return right }
    error "net $net has no bus"
}

# pads, straps and row tracks of every unit
set bus_rows {}
for {set j 0} {$j < $rows + 2} {incr j} {
    set base [row_y $j]
    set line [lindex $grid $j]

    set taken {}
    foreach side {up low} index {0 1} {
        set nets {}
        foreach unit $line {
            set net [lindex $unit $index]
            if {$net ne "vss" && ![local_net $net] && $net ni $nets} { lappend nets $net }
        }
        if {[llength $nets] > $slots} { error "row $j has [llength $nets] nets on its $side pads: $nets" }
        foreach net $nets k [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $nets] - 1}]] {
            dict set taken $side:$net $k
        }
        for {set k 0} {$k < $slots} {incr k} {
            set y [expr {$base + [slot_y $side $k]}]
            set net [lindex $nets $k]
            # past the ring units' outer edges, so they see the same track metal as the others
            set x1 [expr {$array_left - 0.1}]
            set x2 [expr {$array_right + 0.1}]
            if {$net ne ""} {
                set bx [dict get $bus_x $net]
                set half [expr {[bus_width $net] / 2.0}]
                if {[bus_side $net] eq "left"} { set x1 [expr {$bx - $half}] } else { set x2 [expr {$bx + $half}] }
                via_area via2 [expr {$bx - $half + 0.1}] [expr {$y - $track_width / 2.0 + 0.06}] [expr {$bx + $half - 0.1}] [expr {$y + $track_width / 2.0 - 0.06}]
                dict lappend bus_rows $net $y
            }
            rect metal2 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
            if {$net eq ""} {
                foreach i [list 0 [expr {$columns + 1}]] {
                    set sx [expr {[column_x $i] + ($side eq "up" ? 0.2 - $pad_half : $pad_half - 0.2)}]
                    via via1 $sx $y
                }
            }
        }
    }

    for {set i 0} {$i < $columns + 2} {incr i} {
        set x [column_x $i]
        lassign [lindex $line $i] up low

        rect metal1 [expr {$x - $pad_half}] [expr {$base + $reach_up}] [expr {$x - $pad_half + 0.4}] [expr {$base + [lindex $upper_pad 0]}]
        rect metal1 [expr {$x + $pad_half - 0.4}] [expr {$base + [lindex $lower_pad 1]}] [expr {$x + $pad_half}] [expr {$base + $reach_low}]

        if {$i < $columns + 1} {
            set next [lindex $line [expr {$i + 1}]]
            set x2 [column_x [expr {$i + 1}]]
            if {[lindex $next 0] eq $up} { rect metal1 [expr {$x + $pad_half}] [expr {$base + [lindex $upper_pad 0]}] [expr {$x2 - $pad_half}] [expr {$base + [lindex $upper_pad 1]}] }
            if {[lindex $next 1] eq $low} { rect metal1 [expr {$x + $pad_half}] [expr {$base + [lindex $lower_pad 0]}] [expr {$x2 - $pad_half}] [expr {$base + [lindex $lower_pad 1]}] }
        }

        if {[dict exists $taken up:$up]} {
            set y [expr {$base + [slot_y up [dict get $taken up:$up]]}]
            via via1 [expr {$x - $pad_half + 0.2}] $y
        }
        if {[dict exists $taken low:$low]} {
            set y [expr {$base + [slot_y low [dict get $taken low:$low]]}]
            via via1 [expr {$x + $pad_half - 0.2}] $y
        }
    }

    # a dummy pad reaches vss through dummies on its side, pad to pad, out to the ring
    foreach index {0 1} {
        set run {}
        for {set i 0} {$i < $columns + 2} {incr i} {
            if {[lindex $line $i $index] eq "vss"} {
                lappend run $i
            } elseif {$run ne ""} {
                if {[lindex $run 0] != 0} { error "row $j: dummies $run reach no ring" }
                set run {}
            }
        }
    }
}

# ring dummies to the guard ring, at both pads
foreach i [list 0 [expr {$columns + 1}]] side {-1 1} {
    set x [column_x $i]
    set ring [expr {$x + $side * ($pad_half + 0.615)}]
    for {set j 0} {$j < $rows + 2} {incr j} {
        foreach y [list [expr {[row_y $j] + 1.34}] [expr {[row_y $j] + 10.8175}]] {
            via mcon $ring $y
            rect metal1 $x [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
        }
    }
}

# devices in two tiers under the array, tops aligned in each. The upper tier holds the
# switches and capacitors, whose ladder pins rise by metal3 to metal4 tracks in channel a
# above them; every gate, supply and driver pin goes by metal3 to channel b between the tiers.
set channel_a_top [expr {$ay1 - 1.5}]
set channel_a_height 22.4
set strap_height 8.0
set tier_a_height 27.0
set channel_b_height 14.1
set tier_b_height 14.5
set strap_top [expr {$channel_a_top - $channel_a_height}]
set strap_bottom [expr {$strap_top - $strap_height}]
set tier_a_top [expr {$strap_bottom - 1.0}]
set channel_b_top [expr {$tier_a_top - $tier_a_height - 1.0}]
set tier_b_top [expr {$channel_b_top - $channel_b_height}]
set cell_bottom [expr {$tier_b_top - $tier_b_height - 0.8}]

set pins {}
set risers {}
set placed {}
set sheets {}
set device_gap 1.5

# a pin rises or falls by a metal3 stub of the given width to its net's track in a channel
proc pin {net x y channel {width 0.5}} {
    # vss takes one track for each tier in channel b, both joined at the lane, so that no
    # pin of either tier needs to cross the other's
    if {$net eq "vss" && $channel eq "b" && $::tier eq "a"} { set net vss_a }
    lappend ::pins [list $net $x $y $channel $width]
}

proc tier {name} {
    set ::tier $name
    set ::device_top [expr {$name eq "a" ? $::tier_a_top : $::tier_b_top}]
}

# magic keeps no via2 on a via1, so the two stand 0.5 um apart
proc up_from_metal1 {net x y channel} {
    via via1 $x $y
    via via2 $x [expr {$y + 0.5}]
    rect metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.5}]
    pin $net $x [expr {$y + 0.5}] $channel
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

# gate bars over the poly pads, joined by a strap outside the ring; returns the gate's column
proc gate_strap {net cx cy w half} {
    set top [expr {$cy + $w / 2.0 + 0.16}]
    set bottom [expr {$cy - $w / 2.0 - 0.16}]
    set left [expr {$cx - $half - 1.2}]
    rect metal1 $left $top [expr {$cx + $half - 0.1}] [expr {$top + 0.23}]
    rect metal1 $left $bottom [expr {$cx + $half - 0.1}] [expr {$bottom - 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.4}] [expr {$top + 0.23}]
    set gx [expr {$left + 0.2}]
    up_from_metal1 $net $gx $cy b
    return $gx
}

# body from the top of the guard ring to a column at bx
proc body_tie {net x2 y2 bx} {
    set ring [expr {$y2 - 0.265}]
    set tie [expr {$x2 - 0.48}]
    via mcon $tie $ring
    rect metal1 $tie [expr {$ring - 0.145}] $bx [expr {$ring + 0.145}]
    up_from_metal1 $net $bx $ring b
}

proc finish {name x1 y1 x2 y2} {
    set ::cursor [expr {$x2 + $::device_gap}]
    dict set ::placed $name [list $x1 $y1 $x2 $y2 $::tier]
}

# a multi-finger mos with its gate, source, drain and body brought to stub columns
# the next free x in the upper tier, past the cm bus where a device would stand under it
proc next_x {width} {
    set x $::cursor
    lassign $::keep_out left right
    if {$::tier eq "a" && $x < $right + 0.6 && $x + $width > $left - 0.6} { set x [expr {$right + 0.6}] }
    return $x
}

proc mos {generator name w nf gate source drain body} {
    set channel [expr {$::tier eq "a" ? "a" : "b"}]
    set x [next_x [expr {$nf * 0.48 + 3.0}]]
    set y [expr {$::device_top - $w - 2.6}]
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
            pin $net $column $y $channel
        }
    }

    body_tie $body $x2 $y2 $bx
    finish $name $x1 $y1 [expr {max($x2, $bx + 0.2)}] $y2
}

# via1 along each source and drain strip of a switch, over the half of the finger on the side
# of its bar; the bar itself stays clear of the gate pin at the finger's middle
proc strip_vias {cx nf sy dy reach} {
    for {set s 0} {$s <= $nf} {incr s} {
        set sx [expr {$cx + ($s - $nf / 2.0) * 0.48}]
        set y [expr {$s % 2 == 0 ? $sy : $dy}]
        via_area via1 [expr {$sx - 0.13}] [expr {$y - $reach}] [expr {$sx + 0.13}] [expr {$y + $reach}]
    }
}

# a switch of w by nf fingers below the device row's top, its gate strapped and via1 along its
# strips; the source bar sits below the drain bar (series) or above it (shunt)
proc switch_body {name x w nf gate source_side} {
    set y [expr {$::device_top - $w - 2.6}]
    set box [place sky130_fd_pr__nfet_01v8_lvt $name $x $y [list w $w l 0.15 nf $nf]]
    check_mos $name $box $w $nf
    lassign [centre $box] cx cy
    set half [expr {$nf * 0.24}]
    set gx [gate_strap $gate $cx $cy $w $half]
    set offset [expr {$w / 4.0}]
    set sign [expr {$source_side eq "below" ? -1 : 1}]
    set sy [expr {$cy + $sign * $offset}]
    set dy [expr {$cy - $sign * $offset}]
    set bar [expr {min($offset - 0.08, 1.5)}]
    strip_vias $cx $nf $sy $dy [expr {$offset - 0.3}]
    dict create box $box cx $cx cy $cy half $half gx $gx offset $offset sy $sy dy $dy bar $bar
}

# a series switch: the drain bar rises as a metal3 plate as wide as the device, the source bar
# runs out left past the gate to a wide column of its own
proc series {name w nf gate source drain} {
    set body [switch_body $name [expr {$::cursor + 3.2}] $w $nf $gate below]
    lassign [dict get $body box] x1 y1 x2 y2
    dict with body {}

    # drain plate, its via2 between the drain strips' via1
    set plate_left [expr {$cx - $half - 0.3}]
    set plate_right [expr {$cx + $half + 0.3}]
    rect metal2 $plate_left [expr {$dy - $bar}] $plate_right [expr {$dy + $bar}]
    for {set s 0} {$s <= $nf} {incr s 2} {
        set sx [expr {$cx + ($s - $nf / 2.0) * 0.48}]
        via_area via2 [expr {$sx - 0.14}] [expr {$dy - $bar + 0.15}] [expr {$sx + 0.14}] [expr {$dy + $bar - 0.15}]
    }
    pin $drain $cx [expr {$dy - $bar + 0.1}] a [expr {$plate_right - $plate_left}]

    # source column
    set column [expr {$gx - 1.75}]
    rect metal2 [expr {$column - 1.0}] [expr {$sy - $bar}] [expr {$cx + $half + 0.25}] [expr {$sy + $bar}]
    via_area via2 [expr {$column - 0.9}] [expr {$sy - $bar + 0.1}] [expr {$column + 0.9}] [expr {$sy + $bar - 0.1}]
    pin $source $column [expr {$sy - $bar + 0.1}] a 2.0

    set bx [expr {$x2 + 0.4}]
    body_tie vss $x2 $y2 $bx
    finish $name [expr {$column - 1.0}] $y1 [expr {$bx + 0.2}] $y2
}

# a shunt switch under the cm strap: cm on the upper bar and up through a metal3 sheet as wide
# as the device, the arm's node on the lower bar out to a wide column at the right
proc shunt {name w nf gate drain} {
    set body [switch_body $name $::cursor $w $nf $gate above]
    lassign [dict get $body box] x1 y1 x2 y2
    dict with body {}

    set dx [expr {max($cx + $half + 1.6, $x2 + 0.2)}]
    set sheet_left [expr {$gx + 0.7}]
    set sheet_right [expr {$dx - 1.45}]
    rect metal2 $sheet_left [expr {$sy - $bar}] $sheet_right [expr {$sy + $bar}]
    rect metal2 $sheet_left [expr {$dy - $bar}] [expr {$dx + 1.0}] [expr {$dy + $bar}]
    via_area via2 [expr {$dx - 0.9}] [expr {$dy - $bar + 0.1}] [expr {$dx + 0.9}] [expr {$dy + $bar - 0.1}]
    pin $drain $dx [expr {$dy - $bar + 0.1}] a 2.0
    for {set vx [expr {$sheet_left + 0.35}]} {$vx <= $sheet_right - 0.35} {set vx [expr {$vx + 0.7}]} {
        for {set vy [expr {$sy - $bar + 0.3}]} {$vy <= $sy + $bar - 0.3} {set vy [expr {$vy + 0.7}]} { via via2 $vx $vy }
    }
    lappend ::sheets [list $sheet_left $sheet_right [expr {$sy - $bar}]]

    set bx [expr {$dx + 1.75}]
    body_tie vss $x2 $y2 $bx
    finish $name $x1 $y1 [expr {$bx + 0.2}] $y2
}

# gate resistor units in a row, {upper lower} nets each; nets named *_<digit> are inner nodes
proc resistors {name units} {
    set count [llength $units]
    set x $::cursor
    set y [expr {$::device_top - 13.8}]
    set box [place sky130_fd_pr__res_high_po_1p41 $name [expr {$x + 1.2}] $y [list l 7.48 nx $count m 1]]
    lassign $box x1 y1 x2 y2
    lassign [centre $box] cx cy
    set base [expr {$cy - $::pitch_y / 2.0}]
    set pad_y [list [expr {$base + 10.8175}] [expr {$base + 1.3425}]]
    set pinned {}
    for {set i 0} {$i < $count} {incr i} {
        set ux [expr {$cx + ($i - ($count - 1) / 2.0) * $::pitch_x}]
        foreach net [lindex $units $i] y $pad_y side {-1 1} pad [list $::upper_pad $::lower_pad] {
            if {$i + 1 < $count && [lindex $units [expr {$i + 1}] [expr {$side < 0 ? 0 : 1}]] eq $net} {
                rect metal1 [expr {$ux + $::pad_half}] [expr {$base + [lindex $pad 0]}] [expr {$ux + $::pitch_x - $::pad_half}] [expr {$base + [lindex $pad 1]}]
            }
            if {![regexp {_[0-9]+$} $net] && $net ni $pinned} {
                set px [expr {$ux + $side * 0.45}]
                set py [expr {$y - $side * 1.36}]
                rect metal1 [expr {$px - 0.19}] $y [expr {$px + 0.19}] $py
                up_from_metal1 $net $px $py b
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
    up_from_metal1 vss $tie $y b

    finish $name [expr {min($x1, $tie - 0.2)}] $y1 $x2 $y2
}

# a mim capacitor, top plate out on metal4 above the bottom plate and down to metal3
proc mim {name size top bottom} {
    set x $::cursor
    set y [expr {$::device_top - $size - 4.0}]
    set box [place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $size l $size]]
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set tx [expr {$cx - $size / 4.0}]
    set bx [expr {$cx + $size / 4.0}]
    # the cm bus comes down to its strap over the plates, so no pin may stand under it
    lassign $::keep_out left right
    if {$tx > $left - 0.9 && $tx < $right + 0.9} { set tx [expr {$left - 0.9}] }
    if {$bx > $left - 0.9 && $bx < $right + 0.9} { set bx [expr {$right + 0.9}] }
    rect metal4 [expr {$tx - 0.5}] [expr {$y2 - 1.0}] [expr {$tx + 0.5}] [expr {$y2 + 2.0}]
    via via3 $tx [expr {$y2 + 1.6}]
    pin $top $tx [expr {$y2 + 1.6}] a
    rect metal3 [expr {$bx - 0.25}] [expr {$y2 - 0.5}] [expr {$bx + 0.25}] $y2
    pin $bottom $bx [expr {$y2 - 0.25}] a
    finish $name $x1 $y1 $x2 [expr {$y2 + 2.0}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

set keep_out [list [expr {[dict get $bus_x cm] - [bus_width cm] / 2.0}] [expr {[dict get $bus_x cm] + [bus_width cm] / 2.0}]]

# vss lane at the left edge, from the array's bottom dummy row down to channel b
set lane_x [expr {$cell_left + 1.5}]

# upper tier: series switches under the p buses, the coupling capacitors beside the shunt
# switches, which stand together under the cm strap, and the trim switches beside the 8 dB one
tier a
set device_gap 1.3
set cursor [expr {$lane_x + 1.2}]
series M8se 20 16 g8se p3 p2
series M4se 20 16 g4se p2 p1
set device_gap 1.5
mim Cc2 17.1 m2 x2
mim Cc1 13 m1 x1
set device_gap 1.3
set shunts_from $cursor
shunt M1sh 10 3 g1sh x1
shunt M2sh 10 6 g2sh x2
shunt M4sh 10 6 g4sh x4
# written 10.0 because 10 hashes like the shunts above and the generator would reuse their cell
shunt M8sh 10.0 12 g8sh x8
set shunts_to [expr {$cursor - $device_gap}]
foreach k {0 1 2} { mos $lvt Mt$k 2 1 gt$k n8$k m8 vss }
set device_gap 1.5
mim Cc8 22 m8 x8
mim Cc4 16 m4 x4
set tier_a_right [expr {$cursor - $device_gap}]

# lower tier: gate resistors and drivers
tier b
set device_gap 1.3
set cursor [expr {$lane_x + 1.2}]
resistors Rg8se {{g8se d8b} {g8se d8b}}
resistors Rg4se {{g4se d4b} {g4se d4b}}
mos $pfet P8b 4 4 a3 vdd d8b vdd
mos $nfet N8b 4 2 a3 vss d8b vss
mos $pfet P8 4 1 d8b vdd d8 vdd
mos $nfet N8 2 1 d8b vss d8 vss
mos $pfet P4b 4 4 a2 vdd d4b vdd
mos $nfet N4b 4 2 a2 vss d4b vss
mos $pfet P4 4 1 d4b vdd d4 vdd
mos $nfet N4 2 1 d4b vss d4 vss
resistors Rg1sh {{d1 g1sh_0} {g1sh_1 g1sh_0} {g1sh_1 g1sh_2} {g1sh g1sh_2}}
resistors Rg2sh {{d2 g2sh_0} {g2sh g2sh_0}}
resistors Rg4sh {{d4 g4sh_0} {g4sh g4sh_0}}
resistors Rg8sh {{d8 g8sh}}
mos $pfet P2b 2 1 a1 vdd d2b vdd
mos $nfet N2b 1 1 a1 vss d2b vss
mos $pfet P2 4 1 d2b vdd d2 vdd
mos $nfet N2 2 1 d2b vss d2 vss
mos $pfet P1b 2 1 a0 vdd d1b vdd
mos $nfet N1b 1 1 a0 vss d1b vss
mos $pfet P1 4 1 d1b vdd d1 vdd
mos $nfet N1 2 1 d1b vss d1 vss
foreach k {0 1 2} {
    mos $pfet Pt$k 2 1 t8$k gt$k vdd vdd
    mos $nfet Nt$k 1 1 t8$k gt$k vss vss
}
set tier_b_right [expr {$cursor - $device_gap}]

set cell_right [expr {max($cell_right, $tier_a_right + 1.0, $tier_b_right + 1.0)}]
dict for {name box} $placed {
    lassign $box x1 y1 x2 y2 tier
    puts "placed $name $x1 $y1 $x2 $y2"
    set bottom [expr {$tier eq "a" ? $tier_a_top - $tier_a_height : $tier_b_top - $tier_b_height}]
    if {$y1 < $bottom} { error "$name reaches below tier $tier: raise its height by [format %.2f [expr {$bottom - $y1}]] um" }
}

# vss of the array from its bottom dummy row, down the lane
set vss_y [expr {[row_y 0] + [slot_y low 0]}]
rect metal2 [expr {$lane_x - 0.75}] [expr {$vss_y - $track_width / 2.0}] $array_left [expr {$vss_y + $track_width / 2.0}]
via_area via2 [expr {$lane_x - 0.65}] [expr {$vss_y - $track_width / 2.0 + 0.06}] [expr {$lane_x + 0.65}] [expr {$vss_y + $track_width / 2.0 - 0.06}]
set tier lane
pin vss $lane_x $vss_y b 1.5
pin vss_a $lane_x $vss_y b 1.5

# buses that come down to channel a
set risers {}
foreach net [concat $right_buses {p1 p2 p3}] {
    if {$net ne "cm" && [lsearch -index 0 $pins $net] >= 0} { lappend risers $net }
}

# tracks of one channel, packed by left edge. A net whose metal3 comes down into the
# channel over another net's rising metal3 takes a track above it, and only then may the
# two share a column. Returns net {y width lo hi}, and the channel's lowest edge.
proc allocate {channel top widths default} {
    set items $::pins
    if {$channel eq "a"} {
        foreach net $::risers { lappend items [list $net [dict get $::bus_x $net] [expr {$top + 1.0}] a [bus_width $net]] }
    }
    set spans {}
    set above {}
    set below {}
    foreach item $items {
        lassign $item net x y ch width
        if {$ch ne $channel} continue
        set lo [expr {$x - $width / 2.0}]
        set hi [expr {$x + $width / 2.0}]
        if {$y > $top} { lappend above [list $net $lo $hi] } else { lappend below [list $net $lo $hi] }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            set lo [expr {min($lo, $a)}]
            set hi [expr {max($hi, $b)}]
        }
        dict set spans $net [list $lo $hi]
    }

    set before {}
    dict for {net span} $spans { dict set before $net {} }
    foreach a $above {
        lassign $a net_a a1 a2
        foreach b $below {
            lassign $b net_b b1 b2
            if {$net_a ne $net_b && $b1 < $a2 + 0.35 && $a1 < $b2 + 0.35 && $net_a ni [dict get $before $net_b]} {
                dict lappend before $net_b $net_a
            }
        }
    }
    set rank {}
    dict for {net span} $spans { dict set rank $net 0 }
    for {set pass 0} {$pass <= [dict size $spans]} {incr pass} {
        set moved 0
        dict for {net nets} $before {
            foreach other $nets {
                if {[dict get $rank $other] + 1 > [dict get $rank $net]} { dict set rank $net [expr {[dict get $rank $other] + 1}]; set moved 1 }
            }
        }
        if {!$moved} break
    }
    if {$moved} { error "channel $channel: the nets that must pass over each other form a loop: $before" }

    set order [lsort -real -index 2 [lmap {net span} $spans {list $net 0 [lindex $span 0]}]]
    set order [lsort -integer -index 1 [lmap item $order {list [lindex $item 0] [dict get $rank [lindex $item 0]] [lindex $item 2]}]]
    set lanes {}
    set lane_of {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] lo hi
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $default}]
        set t 0
        foreach other [dict get $before $net] { set t [expr {max($t, [dict get $lane_of $other] + 1)}] }
        while {$t < [llength $lanes] && ([lindex $lanes $t 1] != $width || [lindex $lanes $t 0] > $lo - 1.5)} { incr t }
        if {$t == [llength $lanes]} { lappend lanes [list $hi $width] } else { lset lanes $t 0 $hi }
        dict set lane_of $net $t
    }
    set ys {}
    set y $top
    foreach lane $lanes {
        set width [lindex $lane 1]
        lappend ys [expr {$y - 0.45 - $width / 2.0}]
        set y [expr {$y - 0.45 - $width}]
    }
    set tracks {}
    dict for {net t} $lane_of {
        set width [lindex $lanes $t 1]
        dict set tracks $net [list [lindex $ys $t] $width {*}[dict get $spans $net]]
    }
    return [list $tracks $y]
}

set wide {p1 2.5 p2 2.5 p3 2.5 x1 2.5 x2 2.5 x4 2.5 x8 2.5}
lassign [allocate a $channel_a_top $wide 1.0] tracks_a bottom_a
lassign [allocate b $channel_b_top {} 0.8] tracks_b bottom_b
puts "channel a: [format %.2f [expr {$bottom_a - $strap_top}]] um spare, channel b: [format %.2f [expr {$bottom_b - $tier_b_top}]] um spare"
if {$bottom_a < $strap_top + 0.3} { error "channel a is too low for its tracks" }
if {$bottom_b < $tier_b_top + 0.3} { error "channel b is too low for its tracks" }

foreach tracks [list $tracks_a $tracks_b] {
    dict for {net track} $tracks {
        lassign $track y width lo hi
        rect metal4 [expr {$lo - 0.3}] [expr {$y - $width / 2.0}] [expr {$hi + 0.3}] [expr {$y + $width / 2.0}]
    }
}

# metal3 that runs up or down, as {net x1 y1 x2 y2}, checked for spacing below
set verticals {}

# stubs
foreach item $pins {
    lassign $item net x y channel width
    lassign [dict get [expr {$channel eq "a" ? $tracks_a : $tracks_b}] $net] ty tw
    if {$ty > $y} {
        set y1 [expr {$y - 0.2}]
        set y2 [expr {$ty + $tw / 2.0 - 0.05}]
    } else {
        set y1 [expr {$ty - $tw / 2.0 + 0.05}]
        set y2 [expr {$y + 0.2}]
    }
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    rect metal3 $x1 $y1 $x2 $y2
    if {$width >= 1.0} {
        via_area via3 [expr {$x1 + 0.12}] [expr {$ty - $tw / 2.0 + 0.12}] [expr {$x2 - 0.12}] [expr {$ty + $tw / 2.0 - 0.12}]
    } else {
        via via3 $x $ty
    }
    lappend verticals [list [expr {$net eq "vss_a" ? "vss" : $net}] $x1 $y1 $x2 $y2]
}

# buses, and those of channel a down to their tracks
dict for {net ys} $bus_rows {
    set bx [dict get $bus_x $net]
    set half [expr {[bus_width $net] / 2.0}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2.0}]
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2.0}]
    if {$net in $risers} {
        lassign [dict get $tracks_a $net] ty tw
        set bottom [expr {$ty - $tw / 2.0 + 0.05}]
        via_area via3 [expr {$bx - $half + 0.12}] [expr {$ty - $tw / 2.0 + 0.12}] [expr {$bx + $half - 0.12}] [expr {$ty + $tw / 2.0 - 0.12}]
    } elseif {$net eq "cm"} {
        set bottom [expr {$strap_bottom + 0.3}]
        via_area via3 [expr {$bx - $half + 0.12}] [expr {$strap_bottom + 0.42}] [expr {$bx + $half - 0.12}] [expr {$strap_top - 0.3}]
    }
    rect metal3 [expr {$bx - $half}] $bottom [expr {$bx + $half}] $top
    lappend verticals [list $net [expr {$bx - $half}] $bottom [expr {$bx + $half}] $top]
}

# cm strap over the shunt switches, out to the cm bus, with a metal3 sheet up from each switch
set strap_left [expr {$shunts_from - 1.0}]
set strap_right [expr {[dict get $bus_x cm] + [bus_width cm] / 2.0}]
rect metal4 $strap_left $strap_bottom $strap_right $strap_top
foreach sheet $sheets {
    lassign $sheet left right low
    rect metal3 $left $low $right [expr {$strap_top - 0.2}]
    via_area via3 [expr {$left + 0.12}] [expr {$strap_bottom + 0.3}] [expr {$right - 0.12}] [expr {$strap_top - 0.42}]
    lappend verticals [list cm $left $low $right [expr {$strap_top - 0.2}]]
}
puts "cm strap: x [format %.2f $strap_left] to [format %.2f $strap_right], y [format %.2f $strap_bottom] to [format %.2f $strap_top]"

# no two nets' metal3 closer than its spacing
set clashes {}
set count [llength $verticals]
for {set a 0} {$a < $count} {incr a} {
    lassign [lindex $verticals $a] net_a left_a low_a right_a high_a
    for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
        lassign [lindex $verticals $b] net_b left_b low_b right_b high_b
        if {!($left_b < $right_a + 0.3 && $left_a < $right_b + 0.3 && $low_b < $high_a + 0.3 && $low_a < $high_b + 0.3)} continue
        if {$net_a eq $net_b} {
            # one net's metal3 close but apart is joined, since spacing knows no nets
            set low [expr {max($low_a, $low_b)}]
            set high [expr {min($high_a, $high_b)}]
            set left [expr {max($left_a, $left_b)}]
            set right [expr {min($right_a, $right_b)}]
            if {$high > $low && $left > $right} {
                rect metal3 $right $low $left $high
            } elseif {$right > $left && $low > $high} {
                rect metal3 $left $high $right $low
            } elseif {!($high >= $low && $right >= $left)} {
                error "metal3 of $net_a meets itself corner to corner near [format %.2f $left_a], [format %.2f $low_a]"
            }
            continue
        }
        if {1} {
            lappend clashes "$net_a at [format %.2f $left_a]..[format %.2f $right_a] and $net_b at [format %.2f $left_b]..[format %.2f $right_b]"
        }
    }
}
if {$clashes ne ""} { error "metal3 too close: [join $clashes {; }]" }

# ports
proc first_row {net} { tcl::mathfunc::min {*}[dict get $::bus_rows $net] }
label_port in metal3 [dict get $bus_x in] [first_row in]
label_port term metal3 [dict get $bus_x term] [first_row term]
label_port cm metal4 [expr {($shunts_from + $shunts_to) / 2.0}] [expr {($strap_top + $strap_bottom) / 2.0}]
label_port vss metal3 $lane_x $vss_y
foreach net {vdd a0 a1 a2 a3 t80 t81 t82} {
    lassign [dict get $tracks_b $net] y width lo
    label_port $net metal4 [expr {$lo + 0.2}] $y
}

puts [format "cell: x %.2f to %.2f, y %.2f to %.2f, %.0f um2" $cell_left $cell_right $cell_bottom $ay2 \
    [expr {($cell_right - $cell_left) * ($ay2 - $cell_bottom)}]]

select top cell
cd $out
writeall force
gds write att_core.gds
quit -noprompt
