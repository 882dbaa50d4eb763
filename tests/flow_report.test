package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow_report.tcl]

proc case {name} { flow::read_text [file join $::here cases $name] }

# routing and antennas

test flow-route-last-pass {the router's last total is taken} -body {
    flow::route_violations [case flow_route.log]
} -result 1

test flow-drc-entries {each violation in the DRC report counts once} -body {
    flow::drc_entries [case flow_route_drc.rpt]
} -result 1

test flow-drc-empty {a clean route leaves an empty report} -body {
    flow::drc_entries ""
} -result 0

test flow-drc-total {log and report agree} -body {
    flow::drc_total [case flow_route.log] [case flow_route_drc.rpt]
} -result 1

test flow-drc-disagree {a report that misses a violation fails} -body {
    flow::drc_total [case flow_route.log] ""
} -returnCodes error -match glob -result "*gives 1 violations, DRC report lists 0"

test flow-drc-garbled {an unknown line in the DRC report fails} -body {
    flow::drc_entries [case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result "unreadable DRC report line*"

test flow-antenna-last-check {the last check_antennas counts} -body {
    flow::antenna_violations [case flow_route.log]
} -result 3

test flow-route-garbled {a total that is no number fails} -body {
    flow::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result "*not a count*"

test flow-route-missing {a log without the router's total fails} -body {
    flow::route_violations [case flow_sta.log]
} -returnCodes error -result "no DRT-0199 total in the route log"

test flow-antenna-missing {a log without an antenna check fails} -body {
    flow::antenna_violations "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -result "no antenna check in the route log"

test flow-antenna-inconsistent {nets and pins must agree on a clean check} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n"
} -returnCodes error -match glob -result "*0 nets and 2 pins"

test flow-missing-file {a missing report fails} -body {
    flow::read_text [file join $here cases flow_absent.log]
} -returnCodes error -match glob -result "no report *flow_absent.log"

# timing

test flow-timing-known {slacks keep their signs and counts add up} -body {
    set timing [flow::timing [case flow_sta.log]]
    list [dict get $timing setup] [dict get $timing hold] [flow::electrical $timing] [dict get $timing unannotated]
} -result {3.5744 -0.125 3 1}

test flow-worst-order {the worst slack is found in either order} -body {
    list [flow::worst 3.5744 -0.125] [flow::worst -0.125 3.5744] [flow::worst 0.4412 0.2573] [flow::worst 0.2573 0.4412]
} -result {-0.125 -0.125 0.2573 0.2573}

test flow-worst-none {no slack fails} -body {
    flow::worst
} -returnCodes error -result "no slack to compare"

test flow-timing-infinite {an unconstrained slack fails} -body {
    flow::timing [case flow_sta_garbled.log]
} -returnCodes error -result "setup slack is not a number: 'INF'"

test flow-timing-no-hold {a missing hold line fails} -body {
    flow::timing [case flow_sta_no_hold.log]
} -returnCodes error -result "timing log has 0 lines for hold"

test flow-timing-unannotated {a logic driver without parasitics fails} -body {
    flow::timing [case flow_sta_unannotated.log]
} -returnCodes error -result "drivers without parasitics: _123_/X"

test flow-timing-unconstrained {a check_setup warning fails} -body {
    flow::timing [case flow_sta_unconstrained.log]
} -returnCodes error -result "check_setup: Warning: There are 13 unconstrained endpoints."

test flow-timing-truncated {a log cut short fails} -body {
    set log [case flow_sta.log]
    flow::timing [string range $log 0 [string first "max cap" $log]-1]
} -returnCodes error -result "timing log has 0 lines for cap"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
