# ladder_ctrl reset test in icarus, then ladder_ctrl in ngspice around the maat_ladder model

set period 10e-9
set hold 2
set vin 0.25
set vdd 1.8
set reset_code {15 1 16 4}

# levels within this many dB of a state's level name that state
set level_tolerance_db 0.25

# a transition may show at most this much above its louder end; the pole pair alone overshoots
# by about 0.06 dB on the full step from state 15 to state 0
set excursion_limit_db 0.25

# the final level is read only after this many clocks on the final code
set settle_clocks 3

# tcl reads nan and inf as doubles, and neither may pass as a result
proc is_number {value} {
    regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value
}

# gain table of the model

proc gain_table {text range} {
    set gains {}
    for {set state 0} {$state < 16} {incr state} {
        set pattern "parameter\\s+real\\s+gain_${range}_${state}\\s*=\\s*(\\S+?)\\s*;"
        if {![regexp $pattern $text -> value]} { error "no gain_${range}_$state in the model" }
        if {![is_number $value] || $value <= 0} {
            error "gain_${range}_$state is no positive number: $value"
        }
        lappend gains $value
    }
    return $gains
}

# decisions on levels

proc pin_bit {volts vdd} {
    if {![is_number $volts]} { error "not a voltage: $volts" }
    if {$volts < 0.3*$vdd} { return 0 }
    if {$volts > 0.7*$vdd} { return 1 }
    return x
}

# pins most significant first; any pin between the rails makes the code unknown
proc pins_code {pins vdd} {
    if {[llength $pins] == 0} { error "no pins" }
    set code 0
    foreach volts $pins {
        set bit [pin_bit $volts $vdd]
        if {$bit eq "x"} { return x }
        set code [expr {2*$code + $bit}]
    }
    return $code
}

proc level_db {level reference} {
    if {![is_number $level] || ![is_number $reference]} {
        error "not a level: $level against $reference"
    }
    if {$level <= 0 || $reference <= 0} { error "level $level against $reference is not positive" }
    expr {20*log10(double($level)/$reference)}
}

# the state whose level lies nearest in dB, or x when none is within the tolerance
proc level_state {level vin gains tolerance_db} {
    if {[llength $gains] != 16} { error "gain table holds [llength $gains] states" }
    if {![is_number $level]} { error "not a level: $level" }
    if {$level <= 0} { return x }
    set best x
    set nearest $tolerance_db
    for {set state 0} {$state < 16} {incr state} {
        set distance [expr {abs([level_db $level [expr {$vin*[lindex $gains $state]}]])}]
        if {$distance <= $nearest} {
            set best $state
            set nearest $distance
        }
    }
    return $best
}

proc worst_of {values} {
    if {[llength $values] == 0} { error "no values" }
    set worst [lindex $values 0]
    foreach value $values {
        if {![is_number $value]} { error "not a number: $value" }
        if {$value > $worst} { set worst $value }
    }
    return $worst
}

# reset test log

proc reset_log_counts {text} {
    set unknowns 0
    set mismatches 0
    set samples 0
    set done {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} { continue }
        if {[regexp {^done (\d+)$} $line -> done]} { continue }
        if {$done ne ""} { error "line after the end of the reset test: $line" }
        if {![regexp {^sample \S+ ([01xz]{4}) ([01xz]) ([01xz]{5}) ([01xz]{3}) expect (\d+) (\d+) (\d+) (\d+)$} \
                $line -> a lp tos t8 want_a want_lp want_tos want_t8]} {
            error "unreadable line in the reset log: $line"
        }
        incr samples
        foreach field [list $a $lp $tos $t8] want [list $want_a $want_lp $want_tos $want_t8] {
            set unknown [regexp -all {[xz]} $field]
            incr unknowns $unknown
            if {!$unknown && [expr "0b$field"] != $want} { incr mismatches }
        }
    }
    if {$done eq ""} { error "the reset test did not finish" }
    if {$done != $samples || $samples == 0} { error "the reset test printed $samples of $done samples" }
    dict create unknowns $unknowns mismatches $mismatches samples $samples
}

# stimulus: one vector per clock, {rst_n ld a_in lp_in tos_in t8_in}

# every ordered pair of 16 codes once: a de Bruijn sequence of order 2, turned to begin at start
proc transition_sequence {start} {
    set sequence {}
    for {set first 0} {$first < 16} {incr first} {
        lappend sequence $first
        for {set second [expr {$first + 1}]} {$second < 16} {incr second} {
            lappend sequence $first $second
        }
    }
    set at [lsearch -exact $sequence $start]
    if {$at < 0} { error "no code $start" }
    set turned [concat [lrange $sequence $at end] [lrange $sequence 0 [expr {$at - 1}]]]
    lappend turned $start
}

proc random_vector {rst_n ld} {
    list $rst_n $ld [expr {int(16*rand())}] [expr {int(2*rand())}] [expr {int(32*rand())}] [expr {int(8*rand())}]
}

proc load_program {seed hold} {
    expr {srand($seed)}
    set program {}
    set idle [expr {$hold + 3}]

    # reset, then idle with data at random
    for {set clock 0} {$clock < 3} {incr clock} { lappend program [random_vector 0 [expr {$clock % 2}]] }
    for {set clock 0} {$clock < 2} {incr clock} { lappend program [random_vector 1 0] }

    # every transition of a, with lp, tos and t8 moving along
    set codes [transition_sequence 15]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set lp [expr {($index / 8) % 2}]
        lappend program [list 1 1 [lindex $codes $index] $lp [expr {(7*$index + 3) % 32}] [expr {(5*$index + 1) % 8}]]
        for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }
    }

    # ld held for three clocks
    for {set clock 0} {$clock < 3} {incr clock} { lappend program {1 1 9 0 5 2} }
    for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }

    # loads during the hold, then on the clock that would end it
    lappend program {1 1 6 1 20 6} {1 1 1 1 21 7}
    for {set clock 1} {$clock < $hold} {incr clock} { lappend program [random_vector 1 0] }
    lappend program {1 1 12 0 22 0}
    for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }

    # ld held while a_in changes on every clock
    lappend program {1 1 0 0 1 1} {1 1 3 0 2 2} {1 1 10 1 3 3}
    for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }

    # reset between edges in the middle of a transition, held for two clocks
    lappend program {1 1 0 0 30 5} [random_vector 0 0] [random_vector 0 1]
    for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }
    lappend program {1 1 7 0 11 1}
    for {set clock 0} {$clock < $idle} {incr clock} { lappend program [random_vector 1 0] }
    return $program
}

# d_source lines: the data change at 10k ns, clk rises at 10k+5 ns and rst_n follows at
# 10k+7 ns, between edges, so that a reset in the middle of a clock is asynchronous
proc stimulus_text {program period} {
    set text "* time clk rst_n ld a_in\[3:0\] lp_in tos_in\[4:0\] t8_in\[2:0\]\n"
    set rst_n 0
    set clock 0
    foreach vector $program {
        lassign $vector next_rst_n ld a_in lp_in tos_in t8_in
        set data [list $ld {*}[bits $a_in 4] $lp_in {*}[bits $tos_in 5] {*}[bits $t8_in 3]]
        foreach {offset clk} {0 0 0.5 1 0.7 1} {
            if {$offset == 0.7} { set rst_n $next_rst_n }
            set states [lmap value [list $clk $rst_n {*}$data] {string cat $value s}]
            append text [format "%.4e %s\n" [expr {($clock + $offset)*$period}] [join $states " "]]
        }
        incr clock
    }
    return $text
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} { lappend result [expr {($value >> $bit) & 1}] }
    return $result
}

# reference: the specification of ladder_ctrl, clock by clock. Each entry holds the outputs
# seen late in that clock, the code before its edge and whether the edge started or extended a
# transition.
proc reference {program hold reset_code} {
    lassign $reset_code a lp tos t8
    set target $a
    set left 0
    set rst_before 0
    set cycles {}
    foreach vector $program {
        lassign $vector rst_n ld a_in lp_in tos_in t8_in
        set before_a $a
        set before_lp $lp
        set was_pending [expr {$left > 0}]
        set event none
        if {!$rst_before} {
            lassign $reset_code a lp tos t8
            set target $a
            set left 0
            set event reset
        } else {
            if {$ld} {
                set lp $lp_in
                set tos $tos_in
                set t8 $t8_in
                set event [expr {$was_pending ? "extend" : "load"}]
            }
            if {$ld && $a_in != $target} {
                set a [expr {$a | $a_in}]
                set target $a_in
                set left $hold
            } elseif {$left > 0} {
                incr left -1
                if {$left == 0} { set a $target }
            }
        }
        if {!$rst_n} {
            lassign $reset_code a lp tos t8
            set target $a
            set left 0
            set event reset
        }
        lappend cycles [dict create a $a lp $lp tos $tos t8 $t8 target $target \
            before_a $before_a before_lp $before_lp event $event]
        set rst_before $rst_n
    }
    return $cycles
}

# transitions: a load with nothing in progress starts one, loads during its hold extend it, and
# it ends at the next start or reset. Each is {first_edge end_edge old_a old_lp new_a new_lp
# final_since}, where final_since is the first clock on the final code, or -1.
proc transitions {cycles} {
    set list {}
    set open {}
    set count [llength $cycles]
    for {set clock 0} {$clock <= $count} {incr clock} {
        set event [expr {$clock < $count ? [dict get [lindex $cycles $clock] event] : "end"}]
        if {$open ne "" && $event in {load reset end}} {
            lset open 1 $clock
            lappend list $open
            set open {}
        }
        if {$event eq "load"} {
            set cycle [lindex $cycles $clock]
            set open [list $clock -1 [dict get $cycle before_a] [dict get $cycle before_lp] {} {} -1]
        }
        if {$open ne "" && $event in {load extend}} {
            set cycle [lindex $cycles $clock]
            lset open 4 [dict get $cycle target]
            lset open 5 [dict get $cycle lp]
            lset open 6 -1
        }
        if {$open ne "" && $clock < $count && [lindex $open 6] < 0} {
            if {[dict get [lindex $cycles $clock] a] == [lindex $open 4]} { lset open 6 $clock }
        }
    }
    return $list
}

# waveforms written by wrdata with one time column and vector names

proc read_waves {path} {
    if {[catch {open $path} handle]} { error "cannot read waveforms $path" }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} { error "no waveforms in $path" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {[lindex $names 0] ne "time"} { error "no time column in $path" }
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { error "line $number of $path holds [llength $values] of $width values" }
        foreach value $values {
            if {![is_number $value]} { error "line $number of $path: not a number: $value" }
        }
        for {set column 0} {$column < $width} {incr column} {
            lset columns $column end+1 [lindex $values $column]
        }
    }
    set waves {}
    foreach name $names column $columns { dict set waves $name $column }
    return $waves
}

proc wave {waves name} {
    if {![dict exists $waves $name]} { error "no vector $name in the waveforms" }
    dict get $waves $name
}

# index of the last point at or before a time
proc point_before {times time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} { error "time $time lies outside the waveforms" }
    return $index
}

proc peak_between {times values from to} {
    set first [point_before $times $from]
    set last [point_before $times $to]
    set peak [lindex $values $first]
    foreach value [lrange $values $first $last] {
        if {$value > $peak} { set peak $value }
    }
    return $peak
}

# checks

proc check_cosim {waves cycles gains period vin vdd limits} {
    lassign $limits tolerance_db excursion_limit_db settle_clocks
    set times [wave $waves time]
    set level [wave $waves v(out,ref)]
    set groups {
        a {v(a3) v(a2) v(a1) v(a0)}
        lp {v(lp)}
        tos {v(tos4) v(tos3) v(tos2) v(tos1) v(tos0)}
        t8 {v(t82) v(t81) v(t80)}
    }
    set failures 0
    set messages {}

    # outputs late in every clock against the reference
    dict for {field names} $groups { set pins($field) [lmap name $names {wave $waves $name}] }
    set clock 0
    foreach cycle $cycles {
        set index [point_before $times [expr {($clock + 0.9)*$period}]]
        dict for {field names} $groups {
            set code [pins_code [lmap column $pins($field) {lindex $column $index}] $vdd]
            if {$code ne [dict get $cycle $field]} {
                incr failures
                lappend messages "clock $clock: $field is $code, expected [dict get $cycle $field]"
            }
        }
        incr clock
    }

    # each transition against its louder end, then its final level
    set excursions {}
    foreach transition [transitions $cycles] {
        lassign $transition first last old_a old_lp new_a new_lp final_since
        set louder [expr {$vin*max([lindex $gains $old_lp $old_a], [lindex $gains $new_lp $new_a])}]
        set from [expr {($first + 0.5)*$period}]
        set to [expr {($last + 0.5)*$period}]
        set excursion [level_db [peak_between $times $level $from $to] $louder]
        lappend excursions $excursion
        if {$excursion > $excursion_limit_db} {
            incr failures
            lappend messages [format "clock %d: %d to %d rises %.2f dB above its louder end" $first $old_a $new_a $excursion]
        }
        if {$final_since >= 0 && $last - $final_since >= $settle_clocks} {
            set final [lindex $level [point_before $times [expr {$to - 0.05*$period}]]]
            set state [level_state $final $vin [lindex $gains $new_lp] $tolerance_db]
            if {$state ne $new_a} {
                incr failures
                lappend messages "clock $first: $old_a to $new_a settles to the level of state $state"
            }
        }
    }
    dict create failures $failures messages $messages worst_db [worst_of $excursions] \
        transitions [llength $excursions]
}

# bench

proc run {command log} {
    if {[catch {exec {*}$command >& $log} result]} {
        error "[lindex $command 0] failed (see $log): $result"
    }
}

proc read_text {path} {
    if {[catch {open $path} handle]} { error "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc main {} {
    global env period hold vin vdd reset_code level_tolerance_db excursion_limit_db settle_clocks
    if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set work [file normalize $env(SIGNOFF_DIR)]
    set root [file normalize [file join [file dirname [info script]] ..]]
    set rtl [file join $root rtl ladder_ctrl.sv]
    set benches [file join $root benches]
    foreach tool {iverilog vvp ngspice openvaf} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    file mkdir $work
    cd $work

    # reset test
    run [list iverilog -g2012 -o reset.vvp [file join $benches ladder_ctrl_reset_tb.sv] $rtl] iverilog_reset.log
    run {vvp -n reset.vvp} reset.log
    set reset [reset_log_counts [read_text reset.log]]

    # ladder_ctrl around the model
    run [list iverilog -g2012 -o ladder_ctrl_cosim.vvp [file join $benches ladder_ctrl_cosim.sv] $rtl] iverilog_cosim.log
    set model [file join $root model maat_ladder.va]
    run [list openvaf $model -o maat_ladder.osdi] openvaf.log
    set model_text [read_text $model]
    set gains [list [gain_table $model_text fast] [gain_table $model_text lp]]

    set program [load_program 7 $hold]
    write_text logic_stim.txt [stimulus_text $program $period]
    set stop [expr {([llength $program] + 1)*$period}]
    set deck [read_text [file join $benches logic.sp]]
    if {![regsub -line {^tran (\S+) \S+ (.*)$} $deck "tran \\1 $stop \\2" deck]} { error "no tran line in logic.sp" }
    write_text logic.sp $deck
    file delete logic_wave.txt
    run {ngspice -b logic.sp} ngspice.log
    set log [read_text ngspice.log]
    if {[regexp -line -nocase {^.*(error|warning|cannot|failed|too small|aborted).*$} $log line]} { error "ngspice reported: $line" }

    set cycles [reference $program $hold $reset_code]
    set result [check_cosim [read_waves logic_wave.txt] $cycles $gains $period $vin $vdd \
        [list $level_tolerance_db $excursion_limit_db $settle_clocks]]

    foreach message [dict get $result messages] { puts stderr $message }
    puts stderr [format "%d clocks, %d transitions, worst %.3f dB above the louder end, %d reset samples" \
        [llength $cycles] [dict get $result transitions] [dict get $result worst_db] [dict get $reset samples]]
    puts "failures = [expr {[dict get $result failures] + [dict get $reset mismatches]}]"
    puts "reset_unknowns = [dict get $reset unknowns]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
