namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::count {text what} {
    if {![regexp {^\d+$} $text]} { error "$what is not a count: '$text'" }
    return [scan $text %d]
}

# the router's own total after its last pass
proc flow::route_violations {log} {
    set found [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log]
    if {![llength $found]} { error "no DRT-0199 total in the route log" }
    return [count [lindex $found end] "routing violations"]
}

proc flow::drc_entries {report} {
    set entries 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = \()} $line]} {
            error "unreadable DRC report line: '$line'"
        }
    }
    return $entries
}

# the last check_antennas in the log, which follows the last routing pass
proc flow::antenna_violations {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} $log]
    if {![llength $nets] || ![llength $pins]} { error "no antenna check in the route log" }
    set netCount [count [lindex $nets end] "antenna nets"]
    set pinCount [count [lindex $pins end] "antenna pins"]
    if {($netCount == 0) != ($pinCount == 0)} { error "antenna check gives $netCount nets and $pinCount pins" }
    return $netCount
}

proc flow::drc_total {routeLog drcReport} {
    set total [route_violations $routeLog]
    set listed [drc_entries $drcReport]
    if {$listed != $total} { error "route log gives $total violations, DRC report lists $listed" }
    return $total
}

# slacks in ns and electrical violations of one corner, as flow_sta.tcl prints them
proc flow::timing {log} {
    set patterns {
        setup     {^worst slack max (\S+)$}
        hold      {^worst slack min (\S+)$}
        slew      {^max slew violation count (\S+)$}
        cap       {^max cap violation count (\S+)$}
        partial   {^Found (\S+) partially unannotated drivers\.$}
    }
    set result {}
    dict for {key pattern} $patterns {
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] != 2} { error "timing log has [expr {[llength $found] / 2}] lines for $key" }
        set value [lindex $found 1]
        if {$key in {setup hold}} {
            if {![string is double -strict $value] || ![regexp {^-?\d} $value] || abs($value) > 1e6} {
                error "$key slack is not a number: '$value'"
            }
            dict set result $key [expr {double($value)}]
        } else {
            dict set result $key [count $value $key]
        }
    }
    if {[dict get $result partial]} { error "[dict get $result partial] drivers are partly without parasitics" }
    dict set result unannotated [unannotated $log]
    dict set result unconstrained [setup_warnings $log]
    return $result
}

# CTS leaves its dummy loads (clkload*) with open outputs, so their drivers carry no parasitics
proc flow::unannotated {log} {
    if {![regexp -line {^Found (\S+) unannotated drivers\.$} $log -> total]} { error "no parasitic annotation report" }
    set total [count $total "unannotated drivers"]
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^Found \S+ unannotated drivers\.$}]
    set pins [lrange $lines $start+1 $start+$total]
    set others {}
    foreach pin $pins {
        set pin [string trim $pin]
        if {![regexp {^clkload\d+/\S+$} $pin]} { lappend others $pin }
    }
    if {[llength $pins] != $total} { error "unannotated driver list is short" }
    if {[llength $others]} { error "drivers without parasitics: [join $others {, }]" }
    return $total
}

proc flow::setup_warnings {log} {
    if {![regexp {\ncheck_setup begin\n(.*?)check_setup end\n} "\n$log" -> body]} { error "no check_setup section" }
    if {[string trim $body] ne ""} { error "check_setup: [lindex [split [string trim $body] \n] 0]" }
    return 0
}

proc flow::worst {args} {
    if {![llength $args]} { error "no slack to compare" }
    return [tcl::mathfunc::min {*}$args]
}

proc flow::electrical {timing} {
    return [expr {[dict get $timing slew] + [dict get $timing cap]}]
}
