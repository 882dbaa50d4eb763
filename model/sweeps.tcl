# gain and phase of the 16 states from 10 kHz to 200 MHz in both ranges at every corner, from the
# model fitted by the model bench at that corner

set root [pwd]
source [file join $root benches model_fit.tcl]
set out [file join $root build sweeps]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set states {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
file mkdir $out

set table [open [file join $out sweeps.csv] w]
puts $table "corner,range,state,frequency_hz,gain_db,phase_deg"
set summary {}

foreach corner $corners {
    set run [file join $out $corner]
    if {[catch {exec signoff sim signoff/maat_ladder.toml model --corner $corner --out $run 2>@1} log]} {
        puts stderr $log
        error "model bench failed at $corner"
    }
    puts [lindex [split $log \n] 0]
    set card [file join $run spec model $corner maat_ladder_model.spice]
    if {![file exists $card]} {
        error "no model parameters at $card"
    }
    if {![regexp {gain_diff_db=([-0-9.e]+)} $log -> difference]} {
        error "model bench printed no gain difference at $corner"
    }
    set handle [open $card]
    set text [read $handle]
    close $handle
    if {![regexp {\* corner \S+ vdd (\S+) temp} $text -> vdd]} {
        error "model parameters at $corner name no supply"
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
            set least [expr {min($least, $f3)}]
            set most [expr {max($most, $f3)}]
        }
        lappend summary [list $corner $range [format %.1f [expr {$least/1e6}]] [format %.1f [expr {$most/1e6}]] \
            [format %.3f [lindex $low_gains 0]] [format %.3f [lindex $low_gains 15]] $difference]
    }
}
close $table

set handle [open [file join $out summary.txt] w]
puts $handle [format "%-8s %-5s %12s %12s %14s %14s %14s" corner range "least f3 MHz" "most f3 MHz" \
    "state 0 dB" "state 15 dB" "model diff dB"]
foreach row $summary {
    puts $handle [format "%-8s %-5s %12s %12s %14s %14s %14s" {*}$row]
}
close $handle
puts [exec cat [file join $out summary.txt]]
