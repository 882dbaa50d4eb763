#!/usr/bin/env tclsh
# wire entries of synth/att_synth.in from the pair listing of make wiring (build/wiring.txt)

# Magic puts this much on every unit end (its poly contacts), which the kit's model already holds,
# so a group of n units carries head / n of it and that part is taken off
set head 10.58

# unit groups whose head share is taken off, with their unit counts in the drawn networks; two
# groups are named by the inner nodes that Magic gives them in this drawing
set b1s0 {units to net_34_85_131_645}
set b4s1 {units to net_10_28_46_525}
set r1p4a {units to net_2_72_37_045}
set r1p4b {units to net_2_72_110_005}
set groupUnits [dict create \
    in [dict create {units to p0} 2] \
    p0 [dict create {units to in} 2 {units to m1} 32] \
    m1 [dict create {units to p0} 32 {units to p1} 32 $b1s0 1] \
    x1 [dict create {units to b1s_1} 5] \
    p1 [dict create {units to m1} 32 $r1p4a 15] \
    m4 [dict create $r1p4a 15 $r1p4b 15 {units to b4s_0} 1] \
    x4 [dict create $b4s1 9] \
    p2 [dict create $r1p4b 15 {units to b8a_0} 5] \
    m8 [dict create {units to b8a_0} 21 {units to b8b_0} 5 {units to b8s_0} 4] \
    x8 [dict create {units to b8s_1} 7] \
    p3 [dict create {units to b8b_0} 21 {units to m2} 43] \
    m2 [dict create {units to p3} 43 {units to term} 43 {units to b2s_0} 1] \
    x2 [dict create {units to b2s_0} 18] \
    term [dict create {units to m2} 43 {units to cm} 2] \
    cm [dict create {units to term} 2]]

proc read_pairs {path} {
    if {[catch {open $path} handle]} { error "cannot read pair listing \"$path\"" }
    set pairs [dict create]
    set lineNumber 0
    foreach line [split [read $handle] \n] {
        incr lineNumber
        if {[regexp {^(\S+)  (.+?)  <->  (.+?)  ([0-9.]+) Ohm$} [string trim $line] -> net first second ohms]} {
            dict set pairs [list $net $first $second] $ohms
        }
    }
    close $handle
    if {[dict size $pairs] == 0} { error "no pair lines in \"$path\"" }
    return $pairs
}

# wiring between two groups of a net, less the head share of each unit group
proc pair {pairs net first second} {
    if {[dict exists $pairs [list $net $first $second]]} {
        set value [dict get $pairs [list $net $first $second]]
    } elseif {[dict exists $pairs [list $net $second $first]]} {
        set value [dict get $pairs [list $net $second $first]]
    } else {
        error "no pair \"$first\" <-> \"$second\" on net $net"
    }
    foreach group [list $first $second] {
        if {[dict exists $::groupUnits $net $group]} {
            set value [expr {$value - $::head / [dict get $::groupUnits $net $group]}]
        }
    }
    return $value
}

# a node joining three groups, split into the three legs of a star
proc star {pairs net a b c} {
    set ab [pair $pairs $net $a $b]
    set ac [pair $pairs $net $a $c]
    set bc [pair $pairs $net $b $c]
    list [expr {($ab + $ac - $bc) / 2.0}] [expr {($ab + $bc - $ac) / 2.0}] [expr {($ac + $bc - $ab) / 2.0}]
}

proc gate {name} { return "nfet_01v8_lvt gate $name" }

# Each arm takes its share of every node it joins: Rs the in path and half of p0, a series arm
# the legs of its two ends (the mean of the bit's two arms), a shunt arm its leg of the m node,
# its x path and its switch's path to the cm port, a series switch its legs of the p nodes.
proc entries {pairs} {
    global b1s0 b4s1 r1p4a r1p4b

    # bit 1
    lassign [star $pairs m1 {units to p0} {units to p1} $b1s0] a1 b1 s1
    lassign [star $pairs p1 {units to m1} $r1p4a [gate g4se]] p1a p1b p1s
    set p0 [pair $pairs p0 {units to in} {units to m1}]
    dict set wire rs [expr {[pair $pairs in port {units to p0}] + $p0 / 2.0}]
    dict set wire r1_1 [expr {(($p0 / 2.0 + $a1) + ($b1 + $p1a)) / 2.0}]
    dict set wire r2_1 [expr {$s1 + [pair $pairs x1 {units to b1s_1} [gate g1sh]] + [pair $pairs cm [gate g1sh] port]}]

    # bit 4, with p2 shared by two arms and two switches
    lassign [star $pairs m4 $r1p4a $r1p4b {units to b4s_0}] a4 b4 s4
    set arms [pair $pairs p2 $r1p4b {units to b8a_0}]
    set to4 [pair $pairs p2 $r1p4b [gate g4se]]
    set to8 [pair $pairs p2 $r1p4b [gate g8se]]
    set from8 [pair $pairs p2 {units to b8a_0} [gate g8se]]
    set p2a [expr {($arms + $to8 - $from8) / 2.0}]
    set p2b [expr {$arms - $p2a}]
    dict set wire r1_4 [expr {(($p1b + $a4) + ($b4 + $p2a)) / 2.0}]
    dict set wire r2_4 [expr {$s4 + [pair $pairs x4 $b4s1 [gate g4sh]] + [pair $pairs cm [gate g4sh] port]}]
    dict set wire series4 [expr {$p1s + $to4 - $p2a}]

    # bit 8
    lassign [star $pairs m8 {units to b8a_0} {units to b8b_0} {units to b8s_0}] a8 b8 s8
    lassign [star $pairs p3 {units to b8b_0} {units to m2} [gate g8se]] p3a p3b p3s
    dict set wire r1_8 [expr {(($p2b + $a8) + ($b8 + $p3a)) / 2.0}]
    dict set wire r2_8 [expr {$s8 + [pair $pairs x8 {units to b8s_1} [gate g8sh]] + [pair $pairs cm [gate g8sh] port]}]
    dict set wire series8 [expr {$to8 - $p2a + $p3s}]

    # bit 2 and Rt; term's port takes no current, so the wiring between them is Rt's
    lassign [star $pairs m2 {units to p3} {units to term} {units to b2s_0}] a2 b2 s2
    dict set wire r1_2 [expr {(($p3b + $a2) + $b2) / 2.0}]
    dict set wire r2_2 [expr {$s2 + [pair $pairs x2 {units to b2s_0} [gate g2sh]] + [pair $pairs cm [gate g2sh] port]}]
    dict set wire rt [expr {[pair $pairs term {units to m2} {units to cm}] + [pair $pairs cm {units to term} port]}]

    # a negative share is the star's rounding on a node with next to no wiring
    dict map {name value} $wire { expr {max($value, 0.0)} }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh layout/wire_entries.tcl build/wiring.txt"
        exit 1
    }
    if {[catch {entries [read_pairs [lindex $::argv 0]]} wire]} {
        puts stderr "wire_entries: $wire"
        exit 1
    }
    foreach name {rs r1_1 r2_1 r1_2 r2_2 r1_4 r2_4 series4 r1_8 r2_8 series8 rt} {
        puts [format "wire %-8s %.2f" $name [dict get $wire $name]]
    }
}
