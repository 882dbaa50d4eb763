package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. synth ladder_ctrl_spice.tcl]

proc case {name} { gate::read_text [file join $::here cases $name] }
proc kit_cells {} { gate::read_text [file join $::here fixtures gate_cells.spice] }
proc convert {netlist {pins {vdd vss a0 a1 y}}} { gate::convert [case $netlist] [kit_cells] $pins }

test gate-known-answer {two cells with their pins in the kit's order and only their own subcircuits} -body {
    convert gate_pair.v
} -result {* pair at transistor level
.subckt pair vdd vss a0 a1 y
X_1_ a0 a1 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1
X_2_ _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends pair

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
}

test gate-pin-order {the subcircuit follows the given pin order} -body {
    lindex [split [convert gate_pair.v {vss y a1 vdd a0}] \n] 1
} -result {.subckt pair vss y a1 vdd a0}

test gate-assign {an assigned net takes the port's name} -body {
    lrange [split [convert gate_assign.v] \n] 2 3
} -result {{X_1_ a0 a1 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1} {X_2_ _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1}}

test gate-unknown-cell {a cell the kit lacks fails} -body {
    convert gate_unknown.v
} -returnCodes error -result {cell sky130_fd_sc_hd__buf_16 of _2_ is not in the kit's netlist}

test gate-garbled {an unreadable connection fails} -body {
    convert gate_garbled.v
} -returnCodes error -match glob -result {unreadable connection*}

test gate-missing-file {a missing netlist fails} -body {
    case gate_absent.v
} -returnCodes error -match glob -result {no file *gate_absent.v}

test gate-empty {an empty netlist fails} -body {
    gate::convert "" [kit_cells] {vdd vss}
} -returnCodes error -result {no module in the netlist}

test gate-truncated {a netlist cut before endmodule fails} -body {
    set text [case gate_pair.v]
    gate::convert [string range $text 0 [string first endmodule $text]-1] [kit_cells] {vdd vss a0 a1 y}
} -returnCodes error -result {module pair has no endmodule}

test gate-extra-port {a port that is not in the pin list fails} -body {
    convert gate_extra_port.v
} -returnCodes error -result {port en of pair is not in the pin list}

test gate-missing-port {a listed pin that the module lacks fails} -body {
    convert gate_pair.v {vdd vss a0 a1 a2 y}
} -returnCodes error -result {pin a2 is not a port of pair}

test gate-open-pin {a cell pin left out fails} -body {
    gate::convert [string map {".B(a\[1\])," ""} [case gate_pair.v]] [kit_cells] {vdd vss a0 a1 y}
} -returnCodes error -result {pin B of _1_ is not connected}

test gate-constant {a constant on a pin fails} -body {
    gate::convert [string map {".B(a\[1\])" ".B(1'b1)"} [case gate_pair.v]] [kit_cells] {vdd vss a0 a1 y}
} -returnCodes error -result {constant 1'b1 needs a tie cell}

test gate-junctions {junctions scale with the width} -body {
    list [gate::with_junctions "X3 a B c VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"] \
        [gate::with_junctions "X4 a B c VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u"]
} -result {{X3 a B c VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {X4 a B c VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u ad=0.2436 as=0.2436 pd=2.26 ps=2.26}}

test gate-transistor-garbled {a transistor without a readable width fails} -body {
    gate::with_junctions "X0 a B c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=150000u"
} -returnCodes error -result {unreadable size '0.42'}

test gate-kit-unclosed {a kit subcircuit without .ends fails} -body {
    gate::read_cells ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
} -returnCodes error -result {subcircuit sky130_fd_sc_hd__inv_1 has no .ends}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
