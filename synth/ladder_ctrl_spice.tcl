namespace eval gate {
    variable pins {vdd vss clk rst_n ld a_in0 a_in1 a_in2 a_in3 lp_in tos_in0 tos_in1 tos_in2 tos_in3 tos_in4
        t8_in0 t8_in1 t8_in2 a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82}
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}

    # drain and source are taken to reach 0.29 um past the gate, as in the kit's schematic netlists
    variable extension 0.29
}

proc gate::read_text {path} {
    if {![file isfile $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# gate-level netlist

proc gate::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    return $text
}

proc gate::bits {range} {
    if {$range eq ""} { return {""} }
    if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> high low]} { error "unreadable range $range" }
    set step [expr {$high >= $low ? -1 : 1}]
    set found {}
    for {set index $high} {$index != $low + $step} {incr index $step} { lappend found $index }
    return $found
}

# one bit of a net, as 'name' or 'name[3]'
proc gate::bit {reference} {
    set reference [string trim $reference]
    if {[regexp {^\\(\S+)$} $reference -> name]} { return $name }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)$} $reference -> name]} { return $name }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $reference -> name index]} { return "$name\[$index\]" }
    if {[regexp {^\d+'[bh]} $reference]} { error "constant $reference needs a tie cell" }
    error "unreadable net '$reference'"
}

proc gate::parse_verilog {text} {
    set text [strip_comments $text]
    set module ""
    set ports {}
    set widths {}
    set instances {}
    set aliases {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {$ended} { error "text after endmodule: '$statement'" }
        if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> module list]} {
            set order [lmap port [split $list ,] { string trim $port }]
        } elseif {$module eq ""} {
            error "no module header before '$statement'"
        } elseif {[regexp {^(input|output|inout|wire) ?(\[[^\]]*\])? ?(.*)$} $statement -> kind range names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp {^[A-Za-z_\\][^ ]*$} $name]} { error "unreadable declaration '$statement'" }
                set name [string trimleft $name \\]
                dict set widths $name [bits $range]
                if {$kind ne "wire"} { dict set ports $name $kind }
            }
        } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
            lappend aliases [bit $left] [bit $right]
        } elseif {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name body]} {
            set connections {}
            foreach item [split $body ,] {
                if {![regexp {^\s*\.(\w+)\s*\(([^()]*)\)\s*$} $item -> pin net]} { error "unreadable connection '$item' of $name" }
                if {[dict exists $connections $pin]} { error "pin $pin of $name is connected twice" }
                dict set connections $pin [expr {[string trim $net] eq "" ? "" : [bit $net]}]
            }
            lappend instances [list $cell [string trimleft $name \\] $connections]
        } elseif {$statement eq "endmodule"} {
            set ended 1
        } else {
            error "unreadable statement '$statement'"
        }
    }
    if {$module eq ""} { error "no module in the netlist" }
    if {!$ended} { error "module $module has no endmodule" }
    foreach port $order {
        if {![dict exists $ports $port]} { error "port $port of $module is not declared" }
    }
    return [dict create module $module order $order ports $ports widths $widths instances $instances aliases $aliases]
}

# each port bit becomes a pin, a[3] as a3
proc gate::port_pins {design} {
    set pins {}
    foreach port [dict get $design order] {
        foreach index [dict get $design widths $port] {
            set net [expr {$index eq "" ? $port : "$port\[$index\]"}]
            dict set pins $net $port$index
        }
    }
    return $pins
}

proc gate::node_name {net} {
    return [regsub -all {[^A-Za-z0-9_]} [string map {\[ "" \] ""} $net] _]
}

# kit cells

proc gate::read_cells {text} {
    set cells {}
    set current ""
    set lines {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim $rest]"
            continue
        }
        lappend lines $line
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} { error "subcircuit $current has no .ends" }
            set current [lindex $words 1]
            dict set cells $current pins [lrange $words 2 end]
            dict set cells $current body {}
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} { error "stray .ends" }
            set current ""
        } elseif {$current ne "" && [llength $words] && ![string match {\**} $line]} {
            dict with cells $current { lappend body [string trim $line] }
        }
    }
    if {$current ne ""} { error "subcircuit $current has no .ends" }
    return $cells
}

proc gate::length {value} {
    if {![regexp {^([0-9.]+(?:e[+-]?\d+)?)u$} $value -> number] || ![string is double -strict $number]} {
        error "unreadable size '$value'"
    }
    return [expr {$number * 1e-6}]
}

# junction areas and perimeters in the models' scaled units (um), for a single finger
proc gate::with_junctions {line} {
    variable extension
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match sky130_fd_pr__*fet* $model]} { return $line }
    if {[llength $words] < 8 || ![string match {[Xx]*} [lindex $words 0]]} { error "unreadable transistor '$line'" }
    set sizes {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "unreadable transistor '$line'" }
        dict set sizes [string tolower $key] $value
    }
    if {![dict exists $sizes w] || ![dict exists $sizes l]} { error "transistor without w and l: '$line'" }
    foreach key {ad as pd ps} {
        if {[dict exists $sizes $key]} { return $line }
    }
    set width [length [dict get $sizes w]]
    set area [expr {$width * $extension}]
    set perimeter [expr {2 * ($width + $extension)}]
    return [format "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $line $area $area $perimeter $perimeter]
}

# netlist

proc gate::convert {verilog kit pins {notes {}}} {
    variable supplies
    set design [parse_verilog $verilog]
    set cells [read_cells $kit]
    set module [dict get $design module]

    set portPins [port_pins $design]
    set listed [lmap pin $pins { if {$pin in {vdd vss}} continue; set pin }]
    dict for {net pin} $portPins {
        if {$pin ni $listed} { error "port $net of $module is not in the pin list" }
    }
    foreach pin $listed {
        if {$pin ni [dict values $portPins]} { error "pin $pin is not a port of $module" }
    }

    # assign statements merge nets, and a port names its group
    set group {}
    foreach {left right} [dict get $design aliases] {
        set leftName [expr {[dict exists $group $left] ? [dict get $group $left] : $left}]
        set rightName [expr {[dict exists $group $right] ? [dict get $group $right] : $right}]
        if {$leftName eq $rightName} continue
        if {[dict exists $portPins $leftName] && [dict exists $portPins $rightName]} {
            error "ports $leftName and $rightName are joined, which a subcircuit can't show"
        }
        if {[dict exists $portPins $rightName]} { lassign [list $rightName $leftName] leftName rightName }
        dict set group $rightName $leftName
        dict for {net name} $group {
            if {$name eq $rightName} { dict set group $net $leftName }
        }
    }

    set nodes {}
    set lines {}
    set used {}
    foreach instance [dict get $design instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} { error "cell $cell of $name is not in the kit's netlist" }
        set order [dict get $cells $cell pins]
        dict for {pin net} $connections {
            if {$pin ni $order} { error "cell $cell has no pin $pin ($name)" }
        }
        set words [list X[node_name $name]]
        foreach pin $order {
            if {[dict exists $supplies $pin]} {
                lappend words [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin]} { error "pin $pin of $name is not connected" }
            set net [dict get $connections $pin]
            if {$net eq ""} {
                lappend words [node_name ${name}_$pin]
                continue
            }
            if {[dict exists $group $net]} { set net [dict get $group $net] }
            set node [expr {[dict exists $portPins $net] ? [dict get $portPins $net] : [node_name $net]}]
            if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
                error "nets [dict get $nodes $node] and $net both become node $node"
            }
            if {$node in {vdd vss 0}} { error "net $net clashes with a supply node" }
            dict set nodes $node $net
            lappend words $node
        }
        lappend words $cell
        lappend lines [join $words]
        if {$cell ni $used} { lappend used $cell }
    }
    if {![llength $lines]} { error "module $module has no cells" }

    set out {}
    lappend out "* $module at transistor level"
    foreach note $notes { lappend out "* $note" }
    lappend out ".subckt $module [join $pins]"
    lappend out {*}$lines
    lappend out ".ends $module"
    foreach cell [lsort $used] {
        lappend out "" ".subckt $cell [join [dict get $cells $cell pins]]"
        foreach line [dict get $cells $cell body] { lappend out [with_junctions $line] }
        lappend out ".ends"
    }
    return "[join $out \n]\n"
}

proc gate::main {argv} {
    variable pins
    if {[llength $argv] != 2} { error "usage: tclsh synth/ladder_ctrl_spice.tcl NETLIST.v OUTPUT.spice" }
    lassign $argv input output
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set notes [list "from $input" "cells copied from [file tail $kit] of the SkyWater PDK (Apache-2.0)"]
    set text [convert [read_text $input] [read_text $kit] $pins $notes]
    set handle [open $output.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate::main $argv} message]} {
        puts stderr "ladder_ctrl_spice: $message"
        exit 1
    }
}
