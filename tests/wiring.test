package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. layout wiring.tcl]
source $script

proc figures {name arms} {
    lmap row [arm_figures [read_wiring [file join $::cases $name]] $arms] {
        lassign $row arm value where
        list $arm [format %.3f $value] $where
    }
}

proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status $output
}

set pair [file join $cases wiring_series_parallel.spice]

test series_segments {two 1 Ohm segments in series read 2 Ohm from the port to the unit} -body {
    lmap row [net_pairs [read_wiring $pair] s] { format_pair s $row }
} -result {{s  port  <->  units to p  2.000 Ohm}}

test parallel_segments {two 1 Ohm segments in parallel read 0.5 Ohm} -body {
    lmap row [net_pairs [read_wiring $pair] p] { format_pair p $row }
} -result {{p  port  <->  units to s  0.500 Ohm}}

test arm_on_two_nets {an arm listed on two nets adds the wiring at both ends} -body {
    figures wiring_series_parallel.spice {
        Rt s {{units to p}} {port} {}
        Rt p {{units to s}} {port} {}
    }
} -result {{Rt 2.500 {s: units to p <-> port + p: units to s <-> port}}}

set worst {
    q q {{units *}} {{* gate g}} {}
    x x main {{* gate h}} {}
}

test worst_group_first_order {the farther of two unit groups gives the arm's figure} -body {
    figures wiring_worst_a.spice $worst
} -result {{q 3.000 {q: units to c <-> nfet_01v8_lvt gate g}} {x 1.000 {x: units to b <-> nfet_01v8_lvt gate h}}}

test worst_group_other_order {with the wiring swapped the other group is the worst, and main still follows the unit count} -body {
    figures wiring_worst_b.spice $worst
} -result {{q 3.000 {q: units to a <-> nfet_01v8_lvt gate g}} {x 3.000 {x: units to b <-> nfet_01v8_lvt gate h}}}

test groups_of_every_device {units by the far net, transistors by model and gate, capacitors by the other plate} -body {
    lsort [dict keys [dict get [read_wiring [file join $cases wiring_worst_a.spice]] terminals x]]
} -result {{mim to m} {nfet_01v8_lvt gate h} {units to b} {units to t}}

test script_named_net {the script lists the pairs of a named net} -body {
    run_script $pair s p
} -result {0 {s  port  <->  units to p  2.000 Ohm
p  port  <->  units to s  0.500 Ohm}}

test script_missing_arm {the script fails where an arm's net is not in the netlist} -body {
    run_script $pair
} -result {1 {x1  error: no net x1 in the netlist
x2  error: no net x2 in the netlist
x4  error: no net x4 in the netlist
x8  error: no net x8 in the netlist
p0  error: no net p0 in the netlist
p1  error: no net p1 in the netlist
p2  error: no net p2 in the netlist
p3  error: no net p3 in the netlist
m1  error: no net m1 in the netlist
m2  error: no net m2 in the netlist
m4  error: no net m4 in the netlist
m8  error: no net m8 in the netlist
in  error: no net in in the netlist
term  error: no net term in the netlist
cm  error: no net cm in the netlist
child process exited abnormally}}

test missing_netlist {a missing netlist fails} -body {
    run_script [file join $cases no_such.spice]
} -match glob -result {1 {cannot read netlist *}}

test garbled_line {a wiring resistor without its value fails} -body {
    run_script [file join $cases wiring_garbled.spice] a
} -match glob -result {1 {*line 4: not a wiring resistor: Rw1 a__n0 a__n1*}}

test unknown_line {an element that an extraction does not write fails} -body {
    read_wiring [file join $cases wiring_unknown_line.spice]
} -returnCodes error -match glob -result {*line 4: not a netlist line: L0 a__n0 a__n1 1n}

test unjoined_net {a net whose port is cut from its unit fails} -body {
    run_script [file join $cases wiring_unjoined.spice] a
} -match glob -result {1 {a  error: net a: "port" and "units to b" are not joined by its wiring*}}

cleanupTests
