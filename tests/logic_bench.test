package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches logic.tcl]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set nominal {}
for {set state 0} {$state < 16} {incr state} { lappend nominal [expr {pow(10, -$state/20.0)}] }
set tables [list $nominal $nominal]

# gain table

test gain_table_known {each state's gain is read for the range asked} -body {
    set text [case_text logic_model.va]
    list [lindex [gain_table $text fast] 8] [lindex [gain_table $text lp] 8] [llength [gain_table $text lp]]
} -result {0.398107 0.199054 16}

test gain_table_missing {a state with no gain fails} -body {
    gain_table [case_text logic_model_missing.va] fast
} -returnCodes error -result {no gain_fast_12 in the model}

test gain_table_garbled {a gain that is no number fails} -body {
    gain_table [case_text logic_model_garbled.va] lp
} -returnCodes error -result {gain_lp_7 is no positive number: 0.44x}

# pins and levels

test pin_levels {low, high and the band between the rails} -body {
    lmap volts {0 0.5 0.7 0.9 1.1 1.3 1.8} {pin_bit $volts 1.8}
} -result {0 0 x x x 1 1}

test pin_garbled {a pin voltage that is no number fails} -body {
    pin_bit nan 1.8
} -returnCodes error -result {not a voltage: nan}

test pins_code_order {the first pin is the most significant} -body {
    list [pins_code {1.8 0 0 0} 1.8] [pins_code {0 0 0 1.8} 1.8] [pins_code {1.8 0 1.8 1.8} 1.8]
} -result {8 1 11}

test pins_code_unknown {one pin between the rails makes the code unknown} -body {
    pins_code {1.8 0.9 0 0} 1.8
} -result x

test pins_code_empty {no pins fail} -body {
    pins_code {} 1.8
} -returnCodes error -result {no pins}

test level_db_sign {louder than the reference is positive, by 6.02 dB for twice the level} -body {
    list [format %.3f [level_db 0.2 0.1]] [format %.3f [level_db 0.1 0.2]]
} -result {6.021 -6.021}

test level_db_not_positive {a level at or below zero fails} -body {
    level_db 0 0.1
} -returnCodes error -match glob -result {level 0 against 0.1 is not positive}

test level_state_known {a level names its state in either range} -body {
    list [level_state [expr {0.25*0.398107}] 0.25 $nominal 0.25] \
        [level_state [expr {0.25*1.0}] 0.25 $nominal 0.25] \
        [level_state [expr {0.25*0.177828}] 0.25 $nominal 0.25]
} -result {8 0 15}

test level_state_factor_two {twice the level of state 8 is state 2, and half of it state 14} -body {
    list [level_state [expr {0.5*0.398107}] 0.25 $nominal 0.25] \
        [level_state [expr {0.125*0.398107}] 0.25 $nominal 0.25]
} -result {2 14}

test level_state_between {a level half a step from every state names none} -body {
    level_state [expr {0.25*pow(10, -8.5/20)}] 0.25 $nominal 0.25
} -result x

test level_state_negative {a negative level names no state} -body {
    level_state -0.1 0.25 $nominal 0.25
} -result x

test level_state_garbled {a level that is no number fails} -body {
    level_state 0.1x 0.25 $nominal 0.25
} -returnCodes error -result {not a level: 0.1x}

test worst_both_orders {the largest value is picked wherever it stands} -body {
    list [worst_of {0.1 0.7 -0.2}] [worst_of {0.7 0.1 -0.2}] [worst_of {-0.2 0.1 0.7}] [worst_of {-0.3 -0.1}]
} -result {0.7 0.7 0.7 -0.1}

test worst_empty {no values fail} -body {
    worst_of {}
} -returnCodes error -result {no values}

test worst_garbled {a value that is no number fails} -body {
    worst_of {0.1 inf}
} -returnCodes error -result {not a number: inf}

# reset log

test reset_log_clean {a clean log has no unknowns and no mismatches} -body {
    reset_log_counts [case_text logic_reset_clean.log]
} -result {unknowns 0 mismatches 0 samples 3}

test reset_log_unknowns {every x or z bit counts, and a known wrong value is a mismatch} -body {
    reset_log_counts [case_text logic_reset_unknown.log]
} -result {unknowns 3 mismatches 1 samples 3}

test reset_log_garbled {a field of the wrong width fails} -body {
    reset_log_counts [case_text logic_reset_garbled.log]
} -returnCodes error -match glob -result {unreadable line in the reset log: sample released*}

test reset_log_unfinished {a log with no end fails} -body {
    reset_log_counts [case_text logic_reset_unfinished.log]
} -returnCodes error -result {the reset test did not finish}

test reset_log_short {a log missing samples fails} -body {
    reset_log_counts [case_text logic_reset_short.log]
} -returnCodes error -result {the reset test printed 1 of 2 samples}

test reset_log_empty {an empty log fails} -body {
    reset_log_counts ""
} -returnCodes error -result {the reset test did not finish}

# stimulus

test sequence_covers_all {257 codes from 15 back to 15 hold every ordered pair once} -body {
    set codes [transition_sequence 15]
    set pairs {}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        lappend pairs [lindex $codes [expr {$index - 1}]],[lindex $codes $index]
    }
    list [llength $codes] [lindex $codes 0] [lindex $codes end] [llength [lsort -unique $pairs]]
} -result {257 15 15 256}

test sequence_other_start {the sequence may start at any code} -body {
    set codes [transition_sequence 0]
    list [lrange $codes 0 3] [lindex $codes end]
} -result {{0 0 1 0} 0}

test sequence_bad_start {a code outside 0 to 15 fails} -body {
    transition_sequence 16
} -returnCodes error -result {no code 16}

test bits_order {bits are listed from the most significant} -body {
    list [bits 5 4] [bits 16 5] [bits 4 3]
} -result {{0 1 0 1} {1 0 0 0 0} {1 0 0}}

test stimulus_lines {data at the clock's start, clk at its middle, rst_n after the edge} -body {
    lrange [split [stimulus_text {{1 1 3 0 7 2}} 10e-9] \n] 1 3
} -result {{0.0000e+00 0s 0s 1s 0s 0s 1s 1s 0s 0s 0s 1s 1s 1s 0s 1s 0s} {5.0000e-09 1s 0s 1s 0s 0s 1s 1s 0s 0s 0s 1s 1s 1s 0s 1s 0s} {7.0000e-09 1s 1s 1s 0s 0s 1s 1s 0s 0s 0s 1s 1s 1s 0s 1s 0s}}

# reference

set program {{0 0 0 0 0 0} {1 0 0 0 0 0} {1 1 3 0 7 2} {1 0 9 1 1 1} {1 0 9 1 1 1}
    {1 0 9 1 1 1} {1 0 9 1 1 1} {1 0 9 1 1 1} {1 0 9 1 1 1}}

proc field {cycles name} { lmap cycle $cycles {dict get $cycle $name} }

test reference_load {a load holds the union for two clocks, then the new code; the rest follows at once} -body {
    set cycles [reference $program 2 {15 1 16 4}]
    list [field $cycles a] [field $cycles lp] [field $cycles tos] [field $cycles event]
} -result {{15 15 15 15 3 3 3 3 3} {1 1 0 0 0 0 0 0 0} {16 16 7 7 7 7 7 7 7} {reset reset load none none none none none none}}

test reference_hold_one {with one clock of hold the new code comes one clock sooner} -body {
    field [reference $program 1 {15 1 16 4}] a
} -result {15 15 15 3 3 3 3 3 3}

test reference_load_in_hold {a load during the hold sets its bits too and starts the hold again} -body {
    set cycles [reference {{1 0 0 1 16 4} {1 1 0 0 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0} {1 1 3 0 0 0} {1 1 12 0 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0}} 2 {15 1 16 4}]
    list [field $cycles a] [field $cycles event]
} -result {{15 15 15 0 3 15 15 12} {reset load none none load extend none none}}

test reference_async_reset {a reset between edges acts in its own clock and holds through the next edge} -body {
    set cycles [reference {{1 0 0 1 16 4} {1 1 0 0 1 1} {1 0 0 0 0 0} {1 0 0 0 0 0} {0 0 0 0 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0}} 2 {15 1 16 4}]
    list [field $cycles a] [field $cycles tos] [field $cycles event]
} -result {{15 15 15 0 15 15 15} {16 1 1 1 16 16 16} {reset load none none reset reset none}}

test transitions_known {a load with its extensions is one transition, closed by the next load or a reset} -body {
    set cycles [reference {{1 0 0 1 16 4} {1 1 0 0 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0} {1 1 3 0 0 0} {1 1 12 1 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0} {1 0 0 0 0 0} {0 0 0 0 0 0}} 2 {15 1 16 4}]
    transitions $cycles
} -result {{1 4 15 1 0 0 3} {4 9 0 0 12 1 7}}

# waveforms

test read_waves_known {columns are read by their names} -body {
    set waves [read_waves [file join $cases logic_wave_small.txt]]
    list [wave $waves time] [wave $waves v(a0)]
} -result {{0.0e+00 1.0e-09 2.0e-09 3.0e-09} {0.0e+00 1.8e+00 1.8e+00 9.0e-01}}

test read_waves_short_line {a line with a value missing fails} -body {
    read_waves [file join $cases logic_wave_short_line.txt]
} -returnCodes error -match glob -result {line 4 of * holds 2 of 3 values}

test read_waves_garbled {a value that is no number fails} -body {
    read_waves [file join $cases logic_wave_garbled.txt]
} -returnCodes error -match glob -result {line 3 of *: not a number: nan}

test read_waves_no_time {waveforms with no time column fail} -body {
    read_waves [file join $cases logic_wave_no_time.txt]
} -returnCodes error -match glob -result {no time column in *}

test read_waves_missing {a missing file fails} -body {
    read_waves [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {cannot read waveforms *}

test wave_missing_vector {a vector that was not written fails} -body {
    wave [read_waves [file join $cases logic_wave_small.txt]] v(a3)
} -returnCodes error -result {no vector v(a3) in the waveforms}

test point_before_known {the last point at or before a time} -body {
    set times {0 1 2 3}
    list [point_before $times 0] [point_before $times 1.5] [point_before $times 2] [point_before $times 3]
} -result {0 1 2 3}

test point_outside {a time outside the waveforms fails} -body {
    point_before {0 1 2 3} 3.5
} -returnCodes error -result {time 3.5 lies outside the waveforms}

test peak_both_orders {the peak is found early or late in the span} -body {
    set times {0 1 2 3 4}
    list [peak_between $times {0.1 0.5 0.2 0.3 0.9} 0 3] [peak_between $times {0.1 0.3 0.2 0.5 0.9} 0 3] \
        [peak_between $times {0.1 0.3 0.2 0.5 0.9} 1 2]
} -result {0.5 0.5 0.3}

# whole check on waveforms drawn from the reference

set period 10e-9
set vin 0.25
set columns {v(a3) v(a2) v(a1) v(a0) v(lp) v(tos4) v(tos3) v(tos2) v(tos1) v(tos0) v(t82) v(t81) v(t80)}

# ten points a clock, each clock's outputs from just after its edge
proc drawn_waves {cycles gains} {
    global period vin columns
    set waves [dict create time {} v(out,ref) {}]
    foreach name $columns { dict set waves $name {} }
    set count [llength $cycles]
    for {set step 0} {$step <= 10*($count + 1)} {incr step} {
        set time [expr {$step*$period/10}]
        set clock [expr {max(0, min($count - 1, int(floor($step/10.0 - 0.6))))}]
        set cycle [lindex $cycles $clock]
        set level [expr {$vin*[lindex $gains [dict get $cycle lp] [dict get $cycle a]]}]
        set pins [concat [bits [dict get $cycle a] 4] [dict get $cycle lp] [bits [dict get $cycle tos] 5] [bits [dict get $cycle t8] 3]]
        dict lappend waves time $time
        dict lappend waves v(out,ref) $level
        foreach name $columns bit $pins { dict lappend waves $name [expr {1.8*$bit}] }
    }
    return $waves
}

proc set_point {waves name time value} {
    set index [point_before [dict get $waves time] $time]
    dict set waves $name [lreplace [dict get $waves $name] $index $index $value]
    return $waves
}

set cycles [reference $program 2 {15 1 16 4}]
set limits {0.25 0.25 3}

test check_clean {waveforms that follow the reference pass} -body {
    set result [check_cosim [drawn_waves $cycles $tables] $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [dict get $result transitions] [format %.3f [dict get $result worst_db]]
} -result {0 1 0.000}

test check_glitch {a point 1 dB above the louder end inside the transition fails} -body {
    set waves [set_point [drawn_waves $cycles $tables] v(out,ref) [expr {3.2*$period}] [expr {$vin*[lindex $nominal 2]}]]
    set result [check_cosim $waves $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [format %.3f [dict get $result worst_db]]
} -result {1 1.000}

test check_small_overshoot {a point 0.1 dB above the louder end passes} -body {
    set waves [set_point [drawn_waves $cycles $tables] v(out,ref) [expr {5.2*$period}] [expr {$vin*[lindex $nominal 3]*pow(10, 0.1/20)}]]
    set result [check_cosim $waves $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [format %.3f [dict get $result worst_db]]
} -result {0 0.100}

test check_wrong_final_level {a final level of the wrong state fails} -body {
    set waves [set_point [drawn_waves $cycles $tables] v(out,ref) [expr {9.45*$period}] [expr {$vin*[lindex $nominal 4]}]]
    set result [check_cosim $waves $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [dict get $result messages]
} -result {1 {{clock 2: 15 to 3 settles to the level of state 4}}}

test check_no_hold {the new code on the load clock itself fails, as the union was due} -body {
    set waves [drawn_waves $cycles $tables]
    foreach name {v(a3) v(a2)} { set waves [set_point $waves $name [expr {2.9*$period}] 0] }
    set result [check_cosim $waves $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [dict get $result messages]
} -result {1 {{clock 2: a is 3, expected 15}}}

test check_unknown_pin {a pin between the rails fails} -body {
    set waves [set_point [drawn_waves $cycles $tables] v(tos0) [expr {6.9*$period}] 0.9]
    set result [check_cosim $waves $cycles $tables $period $vin 1.8 $limits]
    list [dict get $result failures] [dict get $result messages]
} -result {1 {{clock 6: tos is x, expected 7}}}

test check_short_waves {waveforms that end early fail} -body {
    set waves [drawn_waves [lrange $cycles 0 5] $tables]
    check_cosim $waves $cycles $tables $period $vin 1.8 $limits
} -returnCodes error -match glob -result {time * lies outside the waveforms}

cleanupTests
