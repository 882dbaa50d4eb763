set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} { fail "SIGNOFF_DIR is not set" }
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set work [file normalize $::env(SIGNOFF_DIR)]
set home [file join $work orfs]
file delete -force $home
file mkdir $home

# stock flow
set config [file join $root flow config.mk]
set makeLog [file join $work flow_make.log]
puts stderr "flow bench: make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$home"
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$home NUM_CORES=2 >& $makeLog} message]} {
    fail "the flow failed, see $makeLog ([lindex [split $message \n] end])"
}

set results [file join $home results sky130hd ladder_ctrl base]
set reports [file join $home reports sky130hd ladder_ctrl base]
set logs [file join $home logs sky130hd ladder_ctrl base]

# routing and antennas
if {[catch {
    set routeLog [flow::read_text [file join $logs 5_2_route.log]]
    set drc [flow::drc_total $routeLog [flow::read_text [file join $reports 5_route_drc.rpt]]]
    set antenna [flow::antenna_violations $routeLog]
} message]} { fail $message }

# one corner at a time
set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
set electrical 0
foreach {corner liberty} $corners {
    set staLog [file join $work flow_sta_$corner.log]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIBERTY) [file join $libraries $liberty]
    set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow flow_sta.tcl] >& $staLog} message]} {
        fail "timing at the $corner corner failed, see $staLog"
    }
    if {[catch {flow::timing [flow::read_text $staLog]} timing]} { fail "$corner corner: $timing" }
    set slack($corner) [flow::worst [dict get $timing setup] [dict get $timing hold]]
    incr electrical [flow::electrical $timing]
    puts stderr "flow bench: $corner setup [dict get $timing setup] ns, hold [dict get $timing hold] ns"
}

puts stderr "flow bench: $drc routing, $antenna antenna, $electrical slew or capacitance violations"
puts "violations = [expr {$drc + $antenna + $electrical}]"
puts [format "slack_slow_ns = %.4f" $slack(slow)]
puts [format "slack_fast_ns = %.4f" $slack(fast)]
