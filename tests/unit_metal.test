package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout unit_metal.py]
set generator [file join $here cases unit_metal_gds.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] unit_metal.[pid]]
file mkdir $work

proc layout_of {name args} {
    set path [file join $::work $name.gds]
    exec $::python $::generator $path {*}$args
    return $path
}

proc check {path args} {
    set status [catch {exec $::python $::script $path {*}$args 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

# status, the met1 row and the verdict
proc met1 {path} {
    lassign [check $path] status output
    regexp -line {^met1 .*$} $output row
    regexp -line {^(PASS|FAIL)} $output verdict
    list $status [lrange $row 1 end] $verdict
}

test equal_metal {bodies under equal straps pass} -body {
    met1 [layout_of equal 0:2 0:2 0:2]
} -result {0 {2.8200 2.8200 0.0000 0.0000} PASS}

test longer_strap_last {a strap 2 um longer on the last body fails by 2.82 um2} -body {
    met1 [layout_of longer_last 0:2 0:2 0:4]
} -result {1 {2.8200 5.6400 2.8200 2.8200} FAIL}

test longer_strap_first {a strap 2 um longer on the first body fails by 2.82 um2} -body {
    met1 [layout_of longer_first 0:4 0:2 0:2]
} -result {1 {2.8200 5.6400 2.8200 2.8200} FAIL}

test within_tolerance {10 nm more strap passes} -body {
    met1 [layout_of within 0:2 0:2.01]
} -result {0 {2.8200 2.8341 0.0141 0.0141} PASS}

test beyond_tolerance {20 nm more strap fails} -body {
    met1 [layout_of beyond 0:2 0:2.02]
} -result {1 {2.8200 2.8482 0.0282 0.0282} FAIL}

test strap_from_other_end {a strap entering from the other end of the body, or on a lying body, is the same metal} -body {
    list [met1 [layout_of mirrored 0:2 5.48:2]] [met1 [layout_of lying 0:2 r0:2 r5.48:2]]
} -result {{0 {2.8200 2.8200 0.0000 0.0000} PASS} {0 {2.8200 2.8200 0.0000 0.0000} PASS}}

test moved_strap {a strap of equal area over another part of the body fails on shape} -body {
    met1 [layout_of moved 0:2 2:2]
} -result {1 {2.8200 2.8200 0.0000 5.6400} FAIL}

test within_box {a box around the equal bodies leaves out the longer strap beyond it} -body {
    set path [layout_of boxed 0:2 0:2 0:4]
    list [lindex [check $path] 0] [lindex [check $path --within -1 -1 15 10] 0]
} -result {1 0}

test within_box_empty {a box that holds no body fails} -body {
    check [layout_of boxed_empty 0:2] --within 100 100 200 200
} -match glob -result {1 {unit_metal: * holds no res_high_po unit body in the box}}

test within_box_garbled {a box that is not four increasing numbers fails} -body {
    set path [layout_of boxed_garbled 0:2]
    list [check $path --within 0 0 x 10] [check $path --within 10 0 0 10]
} -match glob -result {{1 {unit_metal: --within takes *}} {1 {unit_metal: --within takes *}}}

test no_unit_body {metal without a unit body fails} -body {
    check [layout_of none none]
} -match glob -result {1 {unit_metal: * holds no res_high_po unit body}}

test garbled_gds {a file that is no GDS fails} -body {
    set path [makeFile "no layout here" garbled.gds $work]
    check $path
} -match glob -result {1 {unit_metal: cannot read *}}

test missing_gds {a missing GDS fails} -body {
    check [file join $work no_such.gds]
} -match glob -result {1 {unit_metal: cannot read *}}

# the drawn cell, built here if missing or older than its script; the gate resistors below the
# array set no ratio, so only the array's box, which the script prints, is checked
test drawn_cell_equal_metal {every unit body of the drawn att_core's array has the same metal over it} -body {
    exec make -C $root layout
    set handle [open [file join $root build layout att_core.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^array: (\S+) (\S+) (\S+) (\S+)$} $log -> left bottom right top]} { error "no array box in the layout log" }
    lassign [check [file join $root build layout att_core.gds] --within $left $bottom $right $top] status output
    if {$status} { puts $output }
    list $status [regexp -line {^PASS} $output]
} -result {0 1}

file delete -force $work
cleanupTests
