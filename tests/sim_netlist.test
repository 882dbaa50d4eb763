package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. layout sim_netlist.tcl]

proc lines_of {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

set out [file join [temporaryDirectory] sim.spice]
set dummies [file join $cases extracted_dummies.spice]

test shorted_dummies_dropped {every device with all terminals on vss goes, and no other} -body {
    set count [sim_netlist $dummies $out cell {vdd vss in out} vss]
    list $count [lmap line [lines_of $out] {expr {[string match X* $line] ? [lindex $line 0] : [continue]}}]
} -result {3 {X0 X2 X5}}

test capacitor_order_kept_out {the capacitors come out in the same order whatever order they come in} -body {
    set lines [lines_of $dummies]
    set caps [lsearch -all -inline -glob $lines C*]
    set others [lsearch -all -inline -not -glob $lines C*]
    set reversed [file join [temporaryDirectory] reordered.spice]
    set handle [open $reversed w]
    puts $handle [join [linsert $others end-1 {*}[lrange $caps 1 end] [lindex $caps 0]] \n]
    close $handle
    sim_netlist $dummies $out cell {vdd vss in out} vss
    set first [lsearch -all -inline -glob [lines_of $out] C*]
    sim_netlist $reversed $out cell {vdd vss in out} vss
    set second [lsearch -all -inline -glob [lines_of $out] C*]
    file delete $reversed
    list [expr {$first eq $second}] [llength $first]
} -result {1 2}

test ports_in_order {the subcircuit line carries the ports in the order given, and its end the name} -body {
    sim_netlist $dummies $out att_core {out in vss vdd} vss
    set lines [lines_of $out]
    list [lindex $lines 1] [lindex $lines end]
} -result {{.subckt att_core out in vss vdd} {.ends att_core}}

test capacitors_summed {capacitors on one pair of nets, in either order, become one, and one from a net to itself goes} -body {
    sim_netlist $dummies $out cell {vdd vss in out} vss
    lmap line [lines_of $out] {expr {[string match C* $line] ? [lrange $line 1 end] : [continue]}}
} -result {{in out 4e-16} {out vss 2e-15}}

test garbled_capacitance {a capacitance that is no number fails} -body {
    sim_netlist [file join $cases extracted_bad_cap.spice] $out cell {vdd vss in out} vss
} -returnCodes error -result {not a capacitance: 1.5x}

test port_not_a_net {a port that no device or capacitor reaches fails} -body {
    sim_netlist $dummies $out cell {vdd vss in out a0} vss
} -returnCodes error -match glob -result {port a0 is no net of *}

test other_ground_name {a ground named otherwise finds no dummy} -body {
    sim_netlist $dummies $out cell {vdd vss in out} in
} -returnCodes error -match glob -result {*holds no device with every terminal on in}

test missing_netlist {a missing netlist fails} -body {
    sim_netlist [file join $cases no_such.spice] $out cell {vdd vss} vss
} -returnCodes error -match glob -result {cannot read netlist *}

test garbled_netlist {a netlist with no subcircuit line fails} -body {
    sim_netlist [file join $cases extracted_garbled.spice] $out cell {vdd vss} vss
} -returnCodes error -match glob -result {*holds no single subcircuit}

test no_dummy {a netlist with no shorted device fails, as a layout without its dummy ring would} -body {
    sim_netlist [file join $cases extracted_no_dummy.spice] $out cell {vdd vss in out} vss
} -returnCodes error -match glob -result {*holds no device with every terminal on vss}

file delete $out
cleanupTests
