package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. layout wire_entries.tcl]
source $script

set listing [file join $cases wire_entries_pairs.txt]

proc entries_without_heads {path} {
    set saved $::head
    set ::head 0.0
    set result [entries [read_pairs $path]]
    set ::head $saved
    dict map {name value} $result { format %.3f $value }
}

test known_entries {every arm's share of the listed wiring, heads set aside} -body {
    entries_without_heads $::listing
} -result {rs 8.000 r1_1 3.000 r2_1 21.000 r1_4 2.500 r2_4 18.000 series4 3.000 r1_8 2.000 r2_8 7.500 series8 3.000 r1_2 1.000 r2_2 20.000 rt 17.000}

test head_share {a group of n units has head / n taken off, a port nothing} -body {
    format %.4f [pair [read_pairs $::listing] in port {units to p0}]
} -result 0.7100

test either_order_value {the reversed pair gives the listed value, less the same heads} -body {
    set pairs [read_pairs $::listing]
    expr {[pair $pairs m1 {units to p1} {units to p0}] == [pair $pairs m1 {units to p0} {units to p1}]}
} -result 1

test star_legs {a star's legs add up to each pair} -body {
    set saved $::head
    set ::head 0.0
    set legs [star [read_pairs $::listing] m1 {units to p0} {units to p1} $b1s0]
    set ::head $saved
    set legs
} -result {2.0 1.0 11.0}

test missing_pair {a listing without a pair that an arm needs fails} -setup {
    set path [makeFile "in  port  <->  units to p0  6.000 Ohm\n" short.txt]
} -body {
    entries [read_pairs $path]
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {no pair *}

test no_pairs {a listing with no pair lines fails} -setup {
    set path [makeFile "arm   Ohm  worst pair\nx1  garbled\n" garbled.txt]
} -body {
    read_pairs $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {no pair lines in *}

test missing_file {a listing that does not exist fails} -body {
    read_pairs [file join $::cases no_such.txt]
} -returnCodes error -match glob -result {cannot read pair listing *}

test script_exit_code {the script exits non-zero on a missing listing} -body {
    catch {exec tclsh $::script [file join $::cases no_such.txt]} message options
    list [dict get $options -code] [string match "*cannot read pair listing*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
