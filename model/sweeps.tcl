# gain and phase of the 16 states from 10 kHz to 200 MHz in both ranges at every corner, from the
# model fitted by the model bench at that corner, with each state's pole and zero

set root [pwd]
source [file join $root benches model_fit.tcl]
set out [file join $root build sweeps]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set states {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
file mkdir $out

set table [open [file join $out sweeps.csv] w]
puts $table "corner,range,state,frequency_hz,gain_db,phase_deg"
set summary {}
set poles [open [file join $out poles.txt] w]
puts $poles "# each state's attenuator pole and zero (negative: right half-plane) and the range's pair"
puts $poles [format "%-8s %-5s %5s %10s %10s %12s %10s %6s %10s" corner range state "dB 10 kHz" "pole MHz" \
    "zero MHz" "pair MHz" q "f3 MHz"]

foreach corner $corners {
    set run [file join $out $corner]
    if {[catch {exec signoff sim signoff/maat_ladder.toml model --corner $corner --out $run -j 3 2>@1} log]} {
        puts stderr $log
        error "model bench failed at $corner"
    }
    puts [lindex [split $log \n] 0]
    set card [file join $run spec model $corner maat_ladder_model.spice]
    if {![file exists $card]} {
        error "no model parameters at $card"
    }
    if {![regexp {gain_diff_db=([-0-9.e]+)} $log -> difference]
            || ![regexp {phase_diff_deg=([-0-9.e]+)} $log -> phase_difference]} {
        error "model bench printed no gain or phase difference at $corner"
    }
    set handle [open $card]
    set text [read $handle]
    close $handle
    if {![regexp {\* corner \S+ vdd (\S+) temp} $text -> vdd]} {
        error "model parameters at $corner name no supply"
    }
    set card_values {}
    foreach {-> name value} [regexp -all -inline -line {^\+ (\w+)=(\S+)$} $text] {
        dict set card_values $name $value
    }

    set deck "* maat-ladder model sweep at $corner
[model_circuit $root [file join $root build maat_ladder.osdi] $card $vdd 0.9]
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach range 0 1
  alterparam lp = \$range
  foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam state = \$st
    reset
    ac dec 20 10k 200meg
    let gain_db = vdb(out)
    let phase_deg = 180/pi*cph(out)
    wrdata $run/sweeps.txt gain_db phase_deg
  end
end
.endc
.end"
    set path [file join $run sweep.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    file delete -force [file join $run sweeps.txt]
    if {[catch {exec ngspice -b $path 2> [file join $run sweep.err]} output]} {
        error "model sweep failed at $corner"
    }

    # one line a frequency: frequency, gain, phase
    set handle [open [file join $run sweeps.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set points [expr {[llength $lines]/32}]
    if {$points*32 != [llength $lines] || $points < 2} {
        error "sweep of $corner has [llength $lines] lines, not 32 equal sweeps"
    }
    set k 0
    foreach range {fast lp} {
        set least 1e12
        set most 0
        set low_gains {}
        foreach state $states {
            set frequencies {}
            set gains {}
            for {set p 0} {$p < $points} {incr p} {
                set words [regexp -all -inline {\S+} [lindex $lines $k]]
                incr k
                if {[llength $words] != 3} {
                    error "unreadable sweep line at $corner: $words"
                }
                lassign $words frequency gain phase
                puts $table "$corner,$range,$state,$frequency,$gain,$phase"
                lappend frequencies $frequency
                lappend gains $gain
            }
            lappend low_gains [lindex $gains 0]
            set f3 [corner_frequency $frequencies $gains]
            foreach name [list tp_${range}_$state tz_${range}_$state f0_$range q_$range] {
                if {![dict exists $card_values $name]} {
                    error "model parameters at $corner lack $name"
                }
            }
            set tp [dict get $card_values tp_${range}_$state]
            set tz [dict get $card_values tz_${range}_$state]
            puts $poles [format "%-8s %-5s %5d %10.3f %10.1f %12s %10.1f %6.3f %10.1f" $corner $range $state \
                [lindex $gains 0] [expr {1e-6/(2*acos(-1)*$tp)}] \
                [expr {$tz == 0 ? "none" : [format %.1f [expr {1e-6/(2*acos(-1)*$tz)}]]}] \
                [expr {[dict get $card_values f0_$range]/1e6}] [dict get $card_values q_$range] [expr {$f3/1e6}]]
            set least [expr {min($least, $f3)}]
            set most [expr {max($most, $f3)}]
        }
        lappend summary [list $corner $range [format %.1f [expr {$least/1e6}]] [format %.1f [expr {$most/1e6}]] \
            [format %.3f [lindex $low_gains 0]] [format %.3f [lindex $low_gains 15]] $difference $phase_difference]
    }
}
close $table
close $poles

set handle [open [file join $out summary.txt] w]
puts $handle [format "%-8s %-5s %12s %12s %14s %14s %14s %15s" corner range "least f3 MHz" "most f3 MHz" \
    "state 0 dB" "state 15 dB" "model diff dB" "model diff deg"]
foreach row $summary {
    puts $handle [format "%-8s %-5s %12s %12s %14s %14s %14s %15s" {*}$row]
}
close $handle
puts [exec cat [file join $out summary.txt]]
