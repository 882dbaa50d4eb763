package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set build [file normalize [file join $here .. build]]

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

# cell name and ports in order, from the .subckt line that xschem writes as a comment
proc subckt_ports {path} {
    set found {}
    foreach entry [logical_lines $path] {
        if {[regexp -nocase {^\*{0,2}\.subckt\s+(.*)$} [string trim [lindex $entry 1]] -> words]} {
            if {[llength $found]} {
                error "$path: more than one .subckt line"
            }
            set found [string tolower [regexp -all -inline {\S+} $words]]
        }
    }
    if {![llength $found]} {
        error "$path: no .subckt line"
    }
    return $found
}

# redrawn cells against the netlists of their previous drawing

foreach {cell count} {buffer 183 cmdrv 58 osdac 116 bias 4} {
    set built [file join $build $cell.spice]
    set reference [file join $cases $cell.reference.spice]

    test ${cell}_matches_reference "$cell netlists to its previous drawing, device for device" -body {
        compare_netlists $built $reference
    } -result {}

    test ${cell}_ports "$cell keeps its ports in their order" -body {
        expr {[subckt_ports $built] eq [subckt_ports $reference]}
    } -result 1

    test ${cell}_reference_size "the $cell reference holds $count devices" -body {
        llength [read_devices $reference]
    } -result $count
}

# comparison on small netlists, written to a folder of their own
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] leaf_netlists.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set mirror [makeFile {** reference diode and one output
**.subckt mirror vdd vss ibias iout
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ mult=1 m=1
XMout iout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
**.ends
} mirror.spice]

set rewritten [makeFile {** the same mirror, other names, order and number format
**.subckt mirror vdd vss ibias iout
XM[2] iout ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=4.0 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1 ; output
XM[1] ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2.0 W=4 nf=2 ad=0.580 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
**.ends
} rewritten.spice]

set wider [makeFile {** the output wider
**.subckt mirror vdd vss ibias iout
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
XMout iout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
**.ends
} wider.spice]

set extra [makeFile {** a second output on the same drain
**.subckt mirror vdd vss ibias iout
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
XMout iout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
XMout2 iout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
**.ends
} extra.spice]

set swapped [makeFile {** ports in another order
**.subckt mirror vdd vss iout ibias
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
XMout iout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
**.ends
} swapped.spice]

set garbled [makeFile {** a node after the parameters
**.subckt mirror vdd vss ibias iout
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
XMout iout L=2 ibias vss vss sky130_fd_pr__nfet_01v8 W=4
**.ends
} garbled.spice]

set bare [makeFile {** devices without a cell around them
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 m=1
} bare.spice]

test same_mirror_written_differently {names, order, continuations, comments and number format do not count} -body {
    compare_netlists $mirror $rewritten
} -result {}

test changed_width {an output of another width differs} -body {
    compare_netlists $mirror $wider
} -match glob -result "mirror.spice has 2 devices, wider.spice 2\nonly in mirror.spice (1):*{w 4}*\nonly in wider.spice (1):*{w 8}*"

test extra_device_both_orders {one output more differs whichever netlist comes first} -body {
    set forward [compare_netlists $mirror $extra]
    set backward [compare_netlists $extra $mirror]
    list [string match "mirror.spice has 2 devices, extra.spice 3\nonly in extra.spice (1):\n  {x sky130_fd_pr__nfet_01v8} {iout ibias vss vss}*" $forward] \
        [string match "extra.spice has 3 devices, mirror.spice 2\nonly in extra.spice (1):\n  {x sky130_fd_pr__nfet_01v8} {iout ibias vss vss}*" $backward] \
        [string match "*only in mirror.spice*" $forward$backward]
} -result {1 1 0}

test missing_file {a netlist that does not exist fails by name} -body {
    compare_netlists $mirror [file join $cases absent.spice]
} -returnCodes error -match glob -result {cannot read netlist */tests/cases/absent.spice}

test garbled_line {a device line that cannot be parsed fails with its line number} -body {
    compare_netlists $mirror $garbled
} -returnCodes error -match glob -result {*garbled.spice:4: cannot parse device line: XMout iout L=2 ibias*}

test ports_in_order {ports are read in their order} -body {
    subckt_ports $mirror
} -result {mirror vdd vss ibias iout}

test ports_swapped {two ports exchanged differ although the devices match} -body {
    list [compare_netlists $mirror $swapped] [expr {[subckt_ports $mirror] eq [subckt_ports $swapped]}]
} -result {{} 0}

test ports_missing {a netlist without a .subckt line fails} -body {
    subckt_ports $bare
} -returnCodes error -match glob -result {*bare.spice: no .subckt line}

test ports_missing_file {a port list from a file that does not exist fails by name} -body {
    subckt_ports [file join $cases absent.spice]
} -returnCodes error -match glob -result {cannot read netlist */tests/cases/absent.spice}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
