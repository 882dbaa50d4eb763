package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set built [file normalize [file join $here .. build att_core.spice]]
set reference [file join $cases att_core.reference.spice]

# lines with their continuations joined, each with the number of its first line
proc logical_lines {path} {
    if {[catch {open $path} handle]} {
        error "cannot read netlist $path"
    }
    set lines {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    close $handle
    return $lines
}

# spice numbers with their scale factors, read as decimal (010 is ten, not octal eight)
proc number {value} {
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$} $value -> mantissa scale]} {
        return $value
    }
    format %.12g [expr {[scan $mantissa %g] * [dict get $scales [string tolower $scale]]}]
}

# element letter and model, nodes in order, parameters sorted by name
proc device {path number line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set positions {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0 && ![llength $parameters]} {
            lappend positions $word
        } elseif {[regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            lappend parameters [list $key [number $value]]
        } else {
            set positions {}
            break
        }
    }
    if {![regexp {^[a-z]} [lindex $words 0]] || [llength $positions] < 2} {
        error "$path:$number: cannot parse device line: $line"
    }
    list "[string index [lindex $words 0] 0] [lindex $positions end]" [lrange $positions 0 end-1] \
        [lsort -index 0 $parameters]
}

proc read_devices {path} {
    set devices {}
    foreach entry [logical_lines $path] {
        lassign $entry number line
        regsub {\s(;|\$\s).*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        lappend devices [device $path $number $line]
    }
    if {![llength $devices]} {
        error "no devices in $path"
    }
    lsort $devices
}

# empty when both hold the same devices, else the count and the first few of each surplus
proc compare_netlists {first second} {
    set left [read_devices $first]
    set right [read_devices $second]
    if {$left eq $right} {
        return {}
    }
    set counts {}
    foreach device $left { dict incr counts $device 1 }
    foreach device $right { dict incr counts $device -1 }
    set message "[file tail $first] has [llength $left] devices, [file tail $second] [llength $right]"
    foreach {path sign} [list $first 1 $second -1] {
        set surplus {}
        dict for {device count} $counts {
            for {} {$count * $sign > 0} {incr count [expr {-$sign}]} { lappend surplus $device }
        }
        if {[llength $surplus]} {
            append message "\nonly in [file tail $path] ([llength $surplus]):"
            foreach device [lrange $surplus 0 4] { append message "\n  $device" }
        }
    }
    return $message
}

# drawn schematic against the resized design

test netlist_matches_reference {att_core netlists to the resized design, device for device} -body {
    compare_netlists $built $reference
} -result {}

test reference_size {the reference holds the resized design's 413 units, 31 transistors and 4 capacitors} -body {
    set devices [read_devices $reference]
    list [llength [lsearch -all -index 0 $devices {x sky130_fd_pr__res_high_po_1p41}]] [llength $devices]
} -result {413 448}

# comparison on small netlists

test same_circuit_written_differently {names, order, continuations, comments and number format do not count} -body {
    compare_netlists [file join $cases netlist_a.spice] [file join $cases netlist_b.spice]
} -result {}

test extra_unit_both_orders {one unit more differs whichever netlist comes first} -body {
    set a [file join $cases netlist_a.spice]
    set extra [file join $cases netlist_extra.spice]
    set forward [compare_netlists $a $extra]
    set backward [compare_netlists $extra $a]
    list [regexp {netlist_a.spice has 3 devices, netlist_extra.spice 4\nonly in netlist_extra.spice \(1\):\n  \{x sky130_fd_pr__res_high_po\} \{out mid vss\}} $forward] \
        [regexp {netlist_extra.spice has 4 devices, netlist_a.spice 3\nonly in netlist_extra.spice \(1\):} $backward] \
        [string match "*only in netlist_a.spice*" $forward$backward]
} -result {1 1 0}

test changed_width {units of another width differ} -body {
    compare_netlists [file join $cases netlist_a.spice] [file join $cases netlist_wider.spice]
} -match glob -result "*only in netlist_a.spice (2):*only in netlist_wider.spice (2):*{w 1.42}*"

test missing_file {a netlist that does not exist fails by name} -body {
    compare_netlists [file join $cases netlist_a.spice] [file join $cases absent.spice]
} -returnCodes error -match glob -result {cannot read netlist */tests/cases/absent.spice}

test garbled_line {a device line that cannot be parsed fails with its line number} -body {
    compare_netlists [file join $cases netlist_a.spice] [file join $cases netlist_garbled.spice]
} -returnCodes error -match glob -result {*netlist_garbled.spice:3: cannot parse device line: XR2 out W=1.41 mid*}

test no_devices {a netlist of comments only fails} -body {
    read_devices [file join $cases netlist_empty.spice]
} -returnCodes error -match glob -result {no devices in */tests/cases/netlist_empty.spice}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
