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
set cx [expr {floor(($ax1 + $ax2) * 100) / 200.0}]
set cy [expr {floor(($ay1 + $ay2) * 100) / 200.0}]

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
            via via1 [expr {$x - $pad_half + 0.2}] $y
            dict lappend track_rows $up [list $x $y]
        }
        if {[dict exists $tracks lo:$lo]} {
            set y [dict get $tracks lo:$lo]
            rect metal1 [expr {$x + $pad_half - 0.4}] [lindex $lower_pad 1] [expr {$x + $pad_half}] [expr {$y + $track_width / 2.0}]
            via via1 [expr {$x + $pad_half - 0.2}] $y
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
        rect metal2 $bx [expr {$y - $track_width / 2.0}] $far [expr {$y + $track_width / 2.0}]
        via via2 $bx $y
        dict lappend bus_span $net $y
    }
}
proc draw_bus {net {extra {}}} {
    set ys [concat [dict get $::bus_span $net] $extra]
    set bx [bus_x $net]
    rect metal3 [expr {$bx - $::bus_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {$bx + $::bus_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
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
foreach net $right_buses { draw_bus $net }

# ports
label_port in metal3 [bus_x in] [lindex [dict get $bus_span in] 0]
label_port term metal3 [bus_x term] [lindex [dict get $bus_span term] 0]
label_port cm metal3 [bus_x cm] [lindex [dict get $bus_span cm] 0]
label_port vss metal1 [column_x 0] [row_y 0]

select top cell
cd $out
writeall force
gds write att_core.gds
quit -noprompt
