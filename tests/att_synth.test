package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. synth att_synth.tcl]
source $script

proc ideal_design {order r1 r2 switch} {
    dict create order $order rsource 0.0 rs 1000.0 rt 1000.0 zcm 0.0 loss 1.0 \
        switch $switch r1 $r1 r2 $r2 trim {}
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# the first half of the list must equal the second half
customMatch apply {apply {{expected actual} {
    set half [expr {[llength $actual] / 2}]
    if {$half == 0 || 2 * $half != [llength $actual]} { return 0 }
    foreach got [lrange $actual 0 $half-1] value [lrange $actual $half end] {
        if {abs($got - $value) > 1e-12} { return 0 }
    }
    return 1
}}}

# expected is a list of values followed by the tolerance
customMatch nearList {apply {{expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach value $values got $actual {
        if {abs($got - $value) > $tolerance} { return 0 }
    }
    return 1
}}}

# one bit

test matched_8db_tee {matched 8 dB tee with ideal switches gives exactly 8 dB} -body {
    lassign [att::matched_tee 1000.0 8] r1 r2
    att::tee_relative 1000.0 $r1 $r2 0.0 0.0
} -match near -result {8.0 1e-6}

test matched_8db_tee_s21 {attenuating S21 of the matched 8 dB tee is 10^(-8/20)} -body {
    lassign [att::matched_tee 1000.0 8] r1 r2
    att::tee_s21 1000.0 $r1 $r2 0.0 0.0 1
} -match near -result [list [expr {pow(10.0, -0.4)}] 1e-9]

test tee_by_hand {tee of 100 and 1000 Ohm in 1 kOhm, both states solved by hand} -body {
    # through: 2000 / (2000 + 200); attenuating: 2 Z0 R2 / ((Z0 + R1)(Z0 + R1 + 2 R2))
    list [att::tee_s21 1000.0 100.0 1000.0 none 0.0 0] [att::tee_s21 1000.0 100.0 1000.0 none 0.0 1]
} -match nearList -result [list [expr {2000.0 / 2200.0}] [expr {2.0e6 / (1100.0 * 3100.0)}] 1e-12]

test tee_series_switch {series switch bridges both arms in the through state} -body {
    # 2 R1 = 400 in parallel with 100 gives 80 Ohm of series loss
    att::tee_s21 1000.0 200.0 500.0 100.0 10.0 0
} -match near -result [list [expr {2000.0 / 2080.0}] 1e-12]

test tee_shunt_switch {shunt switch adds to the shunt arm} -body {
    expr {[att::tee_s21 1000.0 100.0 990.0 0.0 10.0 1] - [att::tee_s21 1000.0 100.0 1000.0 0.0 0.0 1]}
} -match near -result {0.0 1e-15}

# cascade

test cascade_divider {no bits, zcm in the return: (Rt + Zcm) / (Rs + Rt + Zcm)} -body {
    set design [ideal_design {} {} {} {}]
    dict set design zcm 2.0
    dict set design rsource 50.0
    att::cascade_gain $design 0
} -match near -result [list [expr {1002.0 / 2052.0}] 1e-12]

test cascade_two_matched_bits {matched 4 and 8 dB bits with ideal switches give 0, 4, 8, 12 dB} -body {
    lassign [att::matched_tee 1000.0 4] r14 r24
    lassign [att::matched_tee 1000.0 8] r18 r28
    set design [ideal_design {4 8} [dict create 4 $r14 8 $r18] [dict create 4 $r24 8 $r28] \
        {series4 0.0 shunt4 0.0 series8 0.0 shunt8 0.0}]
    lmap state {0 4 8 12} { expr {-[att::db [att::cascade_gain $design $state]]} }
} -match nearList -result {6.0205999133 10.0205999133 14.0205999133 18.0205999133 1e-6}

test cascade_bit_without_series_switch {1 dB bit of R1 = 100, R2 = 1000 alone, both states by hand} -body {
    # through: Vterm / Vs = 1000 / 2200; attenuating: half the tee S21
    set design [ideal_design {1} {1 100.0} {1 1000.0} {shunt1 0.0}]
    list [att::cascade_gain $design 0] [att::cascade_gain $design 1]
} -match nearList -result [list [expr {1000.0 / 2200.0}] [expr {1.0e6 / (1100.0 * 3100.0)}] 1e-12]

test cascade_order {an 8 dB bit placed after a mismatched 1 dB bit still sums by hand} -body {
    # the matched 8 dB bit in its through state is a short, so the 1 dB case stands
    lassign [att::matched_tee 1000.0 8] r18 r28
    set design [ideal_design {8 1} [dict create 1 100.0 8 $r18] [dict create 1 1000.0 8 $r28] \
        {shunt1 0.0 series8 0.0 shunt8 0.0}]
    expr {[att::cascade_gain $design 0] * 2200.0 / 1000.0}
} -match near -result {1.0 1e-12}

test wire_by_hand {wiring in the series arms, the shunt arm and Rt of one bit, solved by hand} -body {
    # through: 1000 / (2200 + 2 x 5 + 3); attenuating: arms of 105, shunt 1010, termination 1003
    set design [ideal_design {1} {1 100.0} {1 1000.0} {shunt1 0.0}]
    dict set design wire {r1_1 5.0 r2_1 10.0 rt 3.0 rs 0.0}
    set shunt [expr {1010.0 * 1108.0 / 2118.0}]
    list [att::cascade_gain $design 0] [att::cascade_gain $design 1] \
        [expr {1003.0 / 2213.0}] [expr {$shunt / (1105.0 + $shunt) * 1003.0 / 1108.0}]
} -match apply -result {}

test wire_series_switch {wiring in series with a series switch adds to the switch} -body {
    lassign [att::matched_tee 1000.0 4] r1 r2
    set wired [ideal_design {4} [dict create 4 $r1] [dict create 4 $r2] {series4 2.0 shunt4 0.0}]
    dict set wired wire series4 3.0
    set plain [ideal_design {4} [dict create 4 $r1] [dict create 4 $r2] {series4 5.0 shunt4 0.0}]
    expr {[att::cascade_gain $wired 0] - [att::cascade_gain $plain 0]}
} -match near -result {0.0 1e-15}

test wire_source {wiring of Rs adds to the source side of the loop} -body {
    set design [ideal_design {} {} {} {}]
    dict set design wire rs 20.0
    att::cascade_gain $design 0
} -match near -result [list [expr {1000.0 / 2020.0}] 1e-12]

test step_errors_ideal {ideal matched 4-bit cascade has no step error} -body {
    set r1 {}
    set r2 {}
    foreach bit {1 2 4 8} {
        lassign [att::matched_tee 1000.0 $bit] a b
        dict set r1 $bit $a
        dict set r2 $bit $b
    }
    set design [ideal_design {1 4 8 2} $r1 $r2 \
        {shunt1 0.0 shunt2 0.0 series1 0.0 series2 0.0 series4 0.0 shunt4 0.0 series8 0.0 shunt8 0.0}]
    lindex [att::worst [att::step_errors $design]] 1
} -match near -result {0.0 1e-9}

test step_error_sign {a weak 8 dB shunt arm gives negative errors in the 8 dB states} -body {
    lassign [att::matched_tee 1000.0 8] r18 r28
    set design [ideal_design {8} [dict create 8 $r18] [dict create 8 [expr {2.0 * $r28}]] \
        {series8 0.0 shunt8 0.0}]
    set error [lindex [att::step_errors $design] 7]
    list [expr {$error < -1.0}] [expr {$error > -4.0}]
} -result {1 1}

test insertion_loss {ideal empty ladder in 1 kOhm ports has no loss} -body {
    att::insertion_loss [ideal_design {} {} {} {}]
} -match near -result {0.0 1e-12}

# worst error

test worst_negative_last {larger magnitude negative value is picked when it comes last} -body {
    att::worst {0.01 0.03 -0.05}
} -result {2 -0.05}

test worst_negative_first {larger magnitude negative value is picked when it comes first} -body {
    att::worst {-0.05 0.03 0.01}
} -result {0 -0.05}

test worst_positive_both_orders {unequal positive and negative values in both orders} -body {
    list [att::worst {0.04 -0.02}] [att::worst {-0.02 0.04}]
} -result {{0 0.04} {1 0.04}}

# trim

test trim_steps {each trim code moves the 8 dB step by 0.05 dB, higher code less attenuation} -body {
    lassign [att::matched_tee 1000.0 8] r18 r28
    set design [ideal_design {8} [dict create 8 $r18] [dict create 8 $r28] \
        {series8 0.0 shunt8 0.0 trim0 100.0 trim1 100.0 trim2 100.0}]
    set design [att::place_trim $design]
    set steps {}
    for {set code 0} {$code < 7} {incr code} {
        lappend steps [expr {[lindex [att::step_errors $design $code] 7] - [lindex [att::step_errors $design [expr {$code + 1}]] 7]}]
    }
    list [expr {abs([lindex [att::step_errors $design 4] 7]) < 1e-9}] \
        [expr {[tcl::mathfunc::min {*}$steps] > 0.045}] [expr {[tcl::mathfunc::max {*}$steps] < 0.055}]
} -result {1 1 1}

test best_code_states_8_to_15 {a weak 2 dB shunt arm moves the trim from code 4 to code 3} -body {
    # state 2 errs by -0.091 dB and carries into states 10, 11, 14 and 15, so code 4 (state 8 exact)
    # leaves 0.091 dB there while code 3 leaves 0.05 dB at state 8 and 0.041 dB at state 10
    set r1 {}
    set r2 {}
    foreach bit {1 2 4 8} {
        lassign [att::matched_tee 1000.0 $bit] a b
        dict set r1 $bit $a
        dict set r2 $bit $b
    }
    dict set r2 2 [expr {1.1 * [dict get $r2 2]}]
    set design [ideal_design {1 4 8 2} $r1 $r2 {series1 0.0 series2 0.0 shunt1 0.0 shunt2 0.0 series4 0.0
        shunt4 0.0 series8 0.0 shunt8 0.0 trim0 100.0 trim1 100.0 trim2 100.0}]
    set design [att::place_trim $design]
    list [att::best_code $design] [format %.3f [lindex [att::step_errors $design 4] 1]]
} -result {3 -0.091}

# quantisation

test unit_network_value {a network's value is unit times n + sum of 1/p} -body {
    set best [lindex [att::candidates 1500.0 2000.0 10 0.001] 0]
    lindex $best 0
} -match near -result {0.75 1e-12}

test unit_network_unreachable {a value below one full group has no network} -body {
    att::candidates 20.0 2000.0 70 0.005
} -result {}

# repeated last stages of the fit

proc bowl {vector} {
    lassign $vector x y
    expr {pow($x - 3.0, 2) + 4.0 * pow($y + 2.0, 2) + 0.5}
}

test repeat_stages_known_answer {the repeated stages reach the bowl's minimum at (3, -2)} -body {
    lassign [att::repeat_stages bowl {0.0 0.0} [bowl {0.0 0.0}]] vector value
    lassign $vector x y
    list [near $x 3.0 1e-3] [near $y -2.0 1e-3] [near $value 0.5 1e-6]
} -result {1 1 1}

test repeat_stages_stop {at the minimum one round of two stages is run and the cost is kept} -setup {
    rename att::nelder_mead att::counted_nelder_mead
    proc att::nelder_mead {args} {
        incr ::stage_runs
        att::counted_nelder_mead {*}$args
    }
    set ::stage_runs 0
} -body {
    lassign [att::repeat_stages bowl {3.0 -2.0} 0.5] vector value
    list $::stage_runs [near $value 0.5 1e-9]
} -cleanup {
    rename att::nelder_mead {}
    rename att::counted_nelder_mead att::nelder_mead
} -result {2 1}

test fit_group_limit {a series arm past one group is charged the units beyond 0.98 of the limit} -body {
    set r1 {1 25.0 2 400.0 4 400.0 8 400.0}
    set r2 {1 1e6 2 1e6 4 1e6 8 1e6}
    set design [ideal_design {1 4 8 2} $r1 $r2 {series1 0.0 series2 0.0 shunt1 0.0 shunt2 0.0 series4 0.0
        shunt4 0.0 series8 0.0 shunt8 0.0 trim0 100.0 trim1 100.0 trim2 100.0}]
    set vector {}
    foreach bit {1 2 4 8} { lappend vector [expr {log([dict get $r1 $bit])}] [expr {log([dict get $r2 $bit])}] }
    set charged [att::fit_cost $design max $vector]
    set att::groupLimit 1000
    set free [att::fit_cost $design max $vector]
    set att::groupLimit 70
    expr {$charged - $free}
} -match near -result {11.4 1e-9}

# input

set good {-unit 2000 -order 1,4,8,2 -switch shunt1=30 -switch shunt2=16 -switch series4=1.4
    -switch shunt4=16 -switch series8=1.4 -switch shunt8=8 -switch trim0=500 -switch trim1=500
    -switch trim2=500}

test input_good {complete options parse} -body {
    set inputs [att::parse_arguments $good]
    list [dict get $inputs order] [dict get $inputs switch series8] [dict get $inputs unit]
} -result {{1 4 8 2} 1.4 2000.0}

test input_missing_switch {a missing switch fails} -body {
    att::parse_arguments [lrange $good 0 end-2]
} -returnCodes error -result {missing input: switch trim2}

test input_missing_unit {a missing unit fails} -body {
    att::parse_arguments [lrange $good 2 end]
} -returnCodes error -result {missing input: unit}

test input_garbled_number {a garbled resistance fails} -body {
    att::parse_arguments [lreplace $good 5 5 shunt2=1x6]
} -returnCodes error -match glob -result {switch shunt2 must be a positive number*}

test input_negative_number {a negative resistance fails} -body {
    att::parse_arguments [lreplace $good 1 1 -2000]
} -returnCodes error -match glob -result {unit must be a positive number*}

test input_garbled_order {a bit order with a repeated bit fails} -body {
    att::parse_arguments [lreplace $good 3 3 1,4,4,2]
} -returnCodes error -match glob -result {bit order must name each of 1 2 4 8 once*}

test input_wire {wiring of an arm parses, zero included} -body {
    set inputs [att::parse_arguments [concat $good -wire r1_2=1.5 -wire rt=0]]
    list [dict get $inputs wire r1_2] [dict get $inputs wire rt]
} -result {1.5 0.0}

test input_wire_unknown {wiring of an arm that does not exist fails} -body {
    att::parse_arguments [concat $good -wire r3_1=1.5]
} -returnCodes error -match glob -result {unknown wire "r3_1"*}

test input_wire_negative {negative wiring fails} -body {
    att::parse_arguments [concat $good -wire r2_8=-1]
} -returnCodes error -match glob -result {wire r2_8 must be a positive number*}

test input_file_garbled {a garbled line in an input file fails with its line number} -setup {
    set path [makeFile "unit 2000\norder 1 4 8 2\nswitch shunt1\n" garbled.in]
} -body {
    att::parse_arguments [list -input $path]
} -cleanup {
    removeFile garbled.in
} -returnCodes error -match glob -result {*garbled.in:3: switch takes a name and a resistance*}

test input_file_missing {an input file that does not exist fails} -body {
    att::parse_arguments {-input /nonexistent/att_synth.in}
} -returnCodes error -match glob -result {cannot read input file*}

test main_exit_code {the program exits non-zero on bad input} -body {
    catch {exec [info nameofexecutable] $script -unit 2000} message options
    list [dict get $options -code] [string match "*missing input*" $message]
} -result {1 1}

test network_known {a network written as the report writes it gives its value and units} -body {
    lassign [att::parse_network drawn {2s 13p 17p}] value n groups units
    list [format %.6f $value] $n $groups $units
} -result {2.135747 2 {13 17} 32}

test network_parallel_only {parallel groups alone, the value below one unit} -body {
    lassign [att::parse_network drawn {15p 15p}] value n groups units
    list [format %.6f $value] $units
} -result {0.133333 30}

test network_garbled {a word that is not Ns or Np fails} -body {
    att::parse_network "drawn r1_1" {3x}
} -returnCodes error -match glob -result {drawn r1_1: "3x" is not Ns or Np*}

test network_one_in_parallel {one unit written as a parallel group fails} -body {
    att::parse_network "drawn r1_1" {1p}
} -returnCodes error -match glob -result {*"1p" is not Ns or Np*}

test network_empty {a network with no units fails} -body {
    att::parse_network "drawn r1_1" {}
} -returnCodes error -result {drawn r1_1 names no units}

test input_drawn {a drawn line of an input file parses} -setup {
    set path [makeFile "unit 2000\norder 1 4 8 2\ndrawn r2_1 2s 5p\n" drawn.in]
} -body {
    set inputs [att::parse_arguments [concat [list -input $path] $good]]
    lindex [dict get $inputs drawn r2_1] 3
} -cleanup {
    removeFile drawn.in
} -result 7

test input_drawn_unknown {a drawn network of a resistor that does not exist fails} -setup {
    set path [makeFile "unit 2000\norder 1 4 8 2\ndrawn r3_1 4p\n" drawn.in]
} -body {
    att::parse_arguments [list -input $path]
} -cleanup {
    removeFile drawn.in
} -returnCodes error -match glob -result {*drawn.in:3: unknown resistor "r3_1"*}

test drawn_values {every drawn network sets its resistor from the unit} -body {
    set design [ideal_design {1 4 8 2} {1 0 2 0 4 0 8 0} {1 0 2 0 4 0 8 0} {}]
    dict set design trim {0 0 0}
    set inputs [dict create]
    foreach name [att::resistor_names] { dict set inputs drawn $name [att::parse_network $name {4p}] }
    dict set inputs drawn r1_1 [att::parse_network r1_1 {32p}]
    dict set inputs drawn trim_2 [att::parse_network trim_2 {9s 2p}]
    set drawn [att::drawn_design $design $inputs 2000.0]
    list [dict get $drawn r1 1] [dict get $drawn r2 8] [lindex [dict get $drawn trim] 2]
} -result {62.5 500.0 19000.0}

test drawn_missing {drawn networks that leave a resistor out fail} -body {
    set inputs [dict create drawn [dict create r1_1 [att::parse_network r1_1 {32p}]]]
    att::drawn_design {} $inputs 2000.0
} -returnCodes error -match glob -result {drawn networks must name every resistor, missing r2_1 r1_2*}

test wiring_scaled {the wiring of every arm is scaled, none added} -body {
    dict map {name value} [dict get [att::scaled_wiring [dict create wire {rt 2.0 rs 1.0}] 1.3] wire] {format %.6f $value}
} -result {rt 2.600000 rs 1.300000}

test wiring_drift_sign {more wiring in the 8 dB shunt arm makes its steps smaller, less makes them larger} -body {
    set design [ideal_design {1 4 8 2} {1 57.75 2 114.8 4 223.5 8 431.6} {1 8663 2 4305 4 2097 8 946.6} \
        {shunt1 0.0 shunt2 0.0 series4 0.0 shunt4 0.0 series8 0.0 shunt8 0.0 trim0 0.0 trim1 0.0 trim2 0.0}]
    dict set design wire {r2_8 10.0}
    set lines [att::drift_lines $design 4]
    set more [lindex [lsearch -inline $lines {wiring x1.3*}] 9]
    set less [lindex [lsearch -inline $lines {wiring x0.7*}] 9]
    list [expr {$more < 0}] [expr {$less > 0}] [near $more [expr {-$less}] 1e-3]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
