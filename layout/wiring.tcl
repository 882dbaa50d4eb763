# a spice value such as 12.5, 1.2e3, 1.2k or 3.7e-16
proc ohms {value} {
    set scales {{} 1 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[mkgt])?$} $value -> mantissa scale]} {
        error "not a resistance: $value"
    }
    expr {[scan $mantissa %g] * [dict get $scales [string tolower $scale]]}
}

# Magic names the sub-nodes of a net NET__suffix and leaves the port node bare
proc net_of {node} {
    set cut [string first __ $node]
    expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}
}

proc add_terminal {netlistVar node group} {
    upvar 1 $netlistVar netlist
    set net [net_of $node]
    if {![dict exists $netlist terminals $net $group]} {
        dict set netlist terminals $net $group {}
    }
    set nodes [dict get $netlist terminals $net $group]
    if {$node ni $nodes} { dict set netlist terminals $net $group [linsert $nodes end $node] }
}

# wiring resistors by net and the terminal groups of every net
proc read_wiring {path} {
    if {[catch {open $path} handle]} { error "cannot read netlist $path" }
    set text [read $handle]
    close $handle

    # continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path line $number: continuation with nothing before it" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set netlist [dict create ports {} terminals {} units {}]
    set edges {}
    set units {}
    set subckts 0
    set resistors 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [lindex $words 0]
        switch -glob -- [string tolower $first] {
            {\**} continue
            .subckt {
                incr subckts
                dict set netlist ports [lrange $words 2 end]
            }
            .ends - .end continue
            r* {
                if {[llength $words] != 4} { error "$path line $number: not a wiring resistor: $line" }
                lassign $words name a b value
                if {[catch {ohms $value} resistance] || $resistance <= 0} {
                    error "$path line $number: not a resistance: $value"
                }
                set net [net_of $a]
                if {[net_of $b] ne $net} { error "$path line $number: resistor joins nets $net and [net_of $b]" }
                if {$a ne $b} {
                    dict lappend edges $net [list $a $b [expr {1.0 / $resistance}]]
                    incr resistors
                }
            }
            c* {
                if {[llength $words] != 4 || [catch {ohms [lindex $words 3]}]} {
                    error "$path line $number: not a capacitor: $line"
                }
            }
            x* {
                set model [lsearch -regexp $words {^[^=]+=}]
                set model [expr {$model < 0 ? [llength $words] - 1 : $model - 1}]
                set terminals [lrange $words 1 [expr {$model - 1}]]
                set name [regsub {^sky130_fd_pr__} [lindex $words $model] {}]
                switch -glob -- $name {
                    res_high_po* {
                        if {[llength $terminals] ni {2 3}} { error "$path line $number: resistor unit with [llength $terminals] terminals" }
                        lassign $terminals a b
                        foreach {near far} [list $a $b $b $a] {
                            set group "units to [net_of $far]"
                            add_terminal netlist $near $group
                            dict incr units "[net_of $near]\n$group"
                        }
                    }
                    nfet* - pfet* {
                        if {[llength $terminals] != 4} { error "$path line $number: transistor with [llength $terminals] terminals" }
                        lassign $terminals drain gate source
                        add_terminal netlist $drain "$name gate [net_of $gate]"
                        add_terminal netlist $source "$name gate [net_of $gate]"
                        add_terminal netlist $gate "$name gates"
                    }
                    cap_mim* {
                        if {[llength $terminals] != 2} { error "$path line $number: MIM capacitor with [llength $terminals] terminals" }
                        lassign $terminals a b
                        add_terminal netlist $a "mim to [net_of $b]"
                        add_terminal netlist $b "mim to [net_of $a]"
                    }
                    default { error "$path line $number: no terminal group for model [lindex $words $model]" }
                }
            }
            default { error "$path line $number: not a netlist line: $line" }
        }
    }
    if {$subckts != 1} { error "$path holds no single subcircuit" }
    if {$resistors == 0} { error "$path holds no wiring resistors, so it is no RC extraction" }
    dict set netlist edges $edges
    dict for {key count} $units {
        lassign [split $key \n] net group
        dict set netlist units $net $group $count
    }

    foreach port [dict get $netlist ports] {
        if {[dict exists $netlist terminals $port]} { dict set netlist terminals $port port [list $port] }
    }
    return $netlist
}

# Star-mesh elimination of one node, which is exact: its neighbours are joined pairwise by
# g_i g_j / sum g. Nodes of least degree go first to keep the fill low.
proc eliminate {graphVar keep} {
    upvar 1 $graphVar graph
    set pending {}
    foreach node [array names graph] {
        if {![dict exists $keep $node]} { dict set pending $node 1 }
    }
    while {[dict size $pending]} {
        set best {}
        set least Inf
        dict for {node flag} $pending {
            set degree [dict size $graph($node)]
            if {$degree < $least} {
                set best $node
                set least $degree
                if {$degree <= 2} break
            }
        }
        set neighbours $graph($best)
        unset graph($best)
        dict unset pending $best
        set total 0.0
        dict for {other g} $neighbours {
            set total [expr {$total + $g}]
            dict unset graph($other) $best
        }
        set others [dict keys $neighbours]
        set count [llength $others]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $others $i]
            set ga [dict get $neighbours $a]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $others $j]
                set g [expr {$ga * [dict get $neighbours $b] / $total}]
                if {[dict exists $graph($a) $b]} { set g [expr {$g + [dict get $graph($a) $b]}] }
                dict set graph($a) $b $g
                dict set graph($b) $a $g
            }
        }
    }
}

# net graph reduced to its terminal nodes
proc reduced_net {netlist net} {
    array set graph {}
    if {[dict exists $netlist edges $net]} {
        foreach edge [dict get $netlist edges $net] {
            lassign $edge a b g
            foreach node [list $a $b] {
                if {![info exists graph($node)]} { set graph($node) {} }
            }
            if {[dict exists $graph($a) $b]} { set g [expr {$g + [dict get $graph($a) $b]}] }
            dict set graph($a) $b $g
            dict set graph($b) $a $g
        }
    }
    set keep {}
    dict for {group nodes} [dict get $netlist terminals $net] {
        foreach node $nodes {
            dict set keep $node 1
            if {![info exists graph($node)]} { set graph($node) {} }
        }
    }
    eliminate graph $keep
    array get graph
}

proc merge {graphVar nodes name} {
    upvar 1 $graphVar graph
    set joined {}
    foreach node $nodes {
        dict for {other g} $graph($node) {
            dict unset graph($other) $node
            if {$other in $nodes} continue
            if {[dict exists $joined $other]} { set g [expr {$g + [dict get $joined $other]}] }
            dict set joined $other $g
        }
        unset graph($node)
    }
    set graph($name) $joined
    dict for {other g} $joined { dict set graph($other) $name $g }
}

# ohms between two groups, each shorted in itself, with every other terminal open
proc pair_resistance {netlist reduced net first second} {
    set groups [dict get $netlist terminals $net]
    foreach group [list $first $second] {
        if {![dict exists $groups $group]} { error "net $net has no terminal group \"$group\"" }
    }
    set a [dict get $groups $first]
    set b [dict get $groups $second]
    foreach node $a {
        if {$node in $b} { return 0.0 }
    }

    array set graph $reduced
    merge graph $a "\0first"
    merge graph $b "\0second"
    eliminate graph [dict create "\0first" 1 "\0second" 1]
    if {![dict exists $graph(\0first) "\0second"]} {
        error "net $net: \"$first\" and \"$second\" are not joined by its wiring"
    }
    expr {1.0 / [dict get $graph(\0first) "\0second"]}
}

# every pair of the net's groups, in name order, as {first second ohms}
proc net_pairs {netlist net} {
    if {![dict exists $netlist terminals $net]} { error "no net $net in the netlist" }
    set groups [lsort -dictionary [dict keys [dict get $netlist terminals $net]]]
    if {[llength $groups] < 2} { error "net $net has fewer than two terminal groups" }
    set reduced [reduced_net $netlist $net]
    set pairs {}
    for {set i 0} {$i < [llength $groups]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $groups]} {incr j} {
            set first [lindex $groups $i]
            set second [lindex $groups $j]
            lappend pairs [list $first $second [pair_resistance $netlist $reduced $net $first $second]]
        }
    }
    return $pairs
}

proc format_pair {net pair} {
    lassign $pair first second value
    format "%s  %s  <->  %s  %.3f Ohm" $net $first $second $value
}

# An arm reads the worst pair between its near and far groups, given as glob patterns less the
# except list. "main" takes the unit groups of most units, so the 8 dB trim segments on x8 stay
# out of that arm.
set arms {
    x1   x1   main                     {{* gate g1sh}}        {}
    x2   x2   main                     {{* gate g2sh}}        {}
    x4   x4   main                     {{* gate g4sh}}        {}
    x8   x8   main                     {{* gate g8sh}}        {}
    p0   p0   {{units *}}              {{units *}}            {}
    p1   p1   {{units *} {* gate g*se}} {{units *} {* gate g*se}} {}
    p2   p2   {{units *} {* gate g*se}} {{units *} {* gate g*se}} {}
    p3   p3   {{units *} {* gate g*se}} {{units *} {* gate g*se}} {}
    m1   m1   {{units *}}              {{units *}}            {}
    m2   m2   {{units *}}              {{units *}}            {}
    m4   m4   {{units *}}              {{units *}}            {}
    m8   m8   {{units *}}              {{units *}}            {}
    in   in   {{units *}}              {port}                 {}
    term term {{units *}}              {port}                 {{units to cm}}
    Rt   term {{units to cm}}          {port}                 {}
    Rt   cm   {{units to term}}        {port}                 {}
    cm   cm   {{* gate g*sh}}          {port}                 {}
}

proc select_groups {netlist net patterns except} {
    set groups [dict get $netlist terminals $net]
    if {$patterns eq "main"} {
        set most 0
        set chosen {}
        dict for {group nodes} $groups {
            if {![string match {units *} $group]} continue
            set count [dict get $netlist units $net $group]
            if {$count > $most} {
                set most $count
                set chosen [list $group]
            } elseif {$count == $most} {
                lappend chosen $group
            }
        }
        return $chosen
    }
    set chosen {}
    foreach group [lsort -dictionary [dict keys $groups]] {
        set wanted 0
        foreach pattern $patterns {
            if {[string match $pattern $group]} { set wanted 1 }
        }
        foreach pattern $except {
            if {[string match $pattern $group]} { set wanted 0 }
        }
        if {$wanted} { lappend chosen $group }
    }
    return $chosen
}

# rows of {arm ohms where}; an arm on two nets (Rt) adds the worst pair of each
proc arm_figures {netlist arms} {
    set figures [dict create]
    set reduced [dict create]
    foreach {arm net near far except} $arms {
        if {![dict exists $netlist terminals $net]} { error "arm $arm: no net $net in the netlist" }
        set nearGroups [select_groups $netlist $net $near $except]
        set farGroups [select_groups $netlist $net $far $except]
        if {![dict exists $reduced $net]} { dict set reduced $net [reduced_net $netlist $net] }

        set worst -1.0
        set where {}
        set done {}
        foreach first $nearGroups {
            foreach second $farGroups {
                if {$first eq $second || [dict exists $done "$second\n$first"]} continue
                dict set done "$first\n$second" 1
                set value [pair_resistance $netlist [dict get $reduced $net] $net $first $second]
                if {$value > $worst} {
                    set worst $value
                    set where "$net: $first <-> $second"
                }
            }
        }
        if {$worst < 0} { error "arm $arm: net $net has no pair of groups \"$near\" and \"$far\"" }

        if {[dict exists $figures $arm]} {
            lassign [dict get $figures $arm] sum before
            dict set figures $arm [list [expr {$sum + $worst}] "$before + $where"]
        } else {
            dict set figures $arm [list $worst $where]
        }
    }
    set rows {}
    dict for {arm figure} $figures { lappend rows [list $arm {*}$figure] }
    return $rows
}

proc arm_nets {arms} {
    set nets {}
    foreach {arm net near far except} $arms {
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# tclsh layout/wiring.tcl NETLIST [NET ...]
if {[info exists argv0] && [file tail $argv0] eq "wiring.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh layout/wiring.tcl NETLIST \[NET ...\]"
        exit 2
    }
    if {[catch {read_wiring [lindex $argv 0]} netlist]} {
        puts stderr $netlist
        exit 1
    }

    set nets [lrange $argv 1 end]
    if {![llength $nets]} { set nets [arm_nets $arms] }

    set failed 0
    foreach net $nets {
        if {[catch {net_pairs $netlist $net} pairs]} {
            puts stderr "$net  error: $pairs"
            incr failed
            continue
        }
        foreach pair $pairs { puts [format_pair $net $pair] }
    }
    if {$failed} { exit 1 }

    # named nets only list their pairs
    if {[llength $argv] > 1} { exit 0 }

    if {[catch {arm_figures $netlist $arms} rows]} {
        puts stderr $rows
        exit 1
    }
    puts ""
    puts [format "%-5s %9s  %s" arm Ohm "worst pair"]
    foreach row $rows {
        lassign $row arm value where
        puts [format "%-5s %9.3f  %s" $arm $value $where]
    }
}
