# long records on the model fitted at tt, 0 dB state, both ranges:
#   tclsh model/records.tcl spectrum|two-tone CARD THD_RUN OUT

set root [pwd]
source [file join $root benches model_fit.tcl]
source [file join $root model spectrum.tcl]

if {[llength $argv] != 4 || [lindex $argv 0] ni {spectrum two-tone}} {
    puts stderr "usage: tclsh model/records.tcl spectrum|two-tone CARD THD_RUN OUT"
    exit 1
}
lassign $argv kind card thd_run out
file mkdir $out
set osdi [file join $root build maat_ladder.osdi]
foreach path [list $card $osdi] {
    if {![file exists $path]} {
        puts stderr "missing $path"
        exit 1
    }
}
set handle [open $card]
set text [read $handle]
close $handle
if {![regexp {\* corner (\S+) vdd (\S+) temp} $text -> corner vdd]} {
    puts stderr "model parameters in $card name no corner and supply"
    exit 1
}

# the transistors' THD at the same corner, from the thd bench
set thd_log [file join $thd_run spec thd $corner run.log]
if {[catch {open $thd_log} handle]} {
    puts stderr "no thd bench log at $thd_log"
    exit 1
}
set transistors [read_figures [read $handle] {thd_fast_dbc thd_lp_dbc}]
close $handle

# coherent record: 64k samples over 1009 periods of 1 MHz, after 2 us of settling
set count 65536
set periods 1009
set length [expr {$periods*1e-6}]
set step [expr {$length/$count}]
set settle 2e-6
if {$kind eq "spectrum"} {
    set tones [list $periods]
} else {
    set tones {997 1021}
}

# source amplitude for 1.0 Vpp at the output, shared by the tones; the first source alone carries
# the ac drive that sets it
set sources {}
set index 0
set node sig
foreach cycles $tones {
    set next [expr {$index == [llength $tones] - 1 ? 0 : "tone$index"}]
    set ac [expr {$index == 0 ? "ac 1" : ""}]
    append sources "Vsig$index $node $next dc 0 $ac sin(0 {amplitude/[llength $tones]}\
        [format %.10g [expr {$cycles/$length}]])\n"
    set node $next
    incr index
}
set circuit [model_circuit $root $osdi $card $vdd 0.9]
if {[string first "Vsig sig 0 dc 0 ac 1\n" $circuit] < 0} {
    puts stderr "the model harness has no signal source to replace"
    exit 1
}
set circuit [string map [list "Vsig sig 0 dc 0 ac 1\n" $sources] $circuit]

set deck "* maat-ladder model, $kind at $corner
$circuit
.param amplitude=0.5
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
save out
foreach range 0 1
  alterparam lp = \$range
  alterparam amplitude = 0.5
  reset
  ac lin 1 1meg 1meg
  let drive = 0.5/mag(v(out))
  set drive_v = \"\$&drive\"
  alterparam amplitude = \$drive_v
  reset
  tran [format %.10g $step] [format %.10g [expr {$settle + $length}]] [format %.10g $settle] 1n
  linearize out
  if \$range = 0
    wrdata $out/${kind}_0.txt out
  else
    wrdata $out/${kind}_1.txt out
  end
  destroy all
end
.endc
.end"
set path [file join $out $kind.sp]
set handle [open $path w]
puts $handle $deck
close $handle
foreach range {0 1} {
    file delete -force [file join $out ${kind}_$range.txt]
}
if {[catch {exec ngspice -b $path > [file join $out $kind.log] 2> [file join $out $kind.err]}]} {
    puts stderr "the model's $kind run failed, see [file join $out $kind.err]"
    exit 1
}

set report [open [file join $out $kind.txt] w]
puts $report "$kind of the model at $corner, 0 dB state, $count samples over [format %.0f [expr {$length*1e6}]] us,\
    card $card"
foreach range {0 1} name {fast lp} {
    set samples [uniform_record [file join $out ${kind}_$range.txt] $count $step]
    if {$kind eq "spectrum"} {
        set figures [tone_figures $samples $periods]
        set line "range $name: [format %.4f [expr {2*[dict get $figures tone]}]] Vpp at 1 MHz,\
            THD [format %.1f [dict get $figures thd_dbc]] dBc (HD2 [format %.1f [dict get $figures hd2_dbc]],\
            HD3 [format %.1f [dict get $figures hd3_dbc]]), SFDR [format %.1f [dict get $figures sfdr_db]] dB\
            at [format %.3f [expr {[dict get $figures spur_bin]/$length/1e6}]] MHz;\
            transistors' THD [format %.1f [dict get $transistors thd_${name}_dbc]] dBc (thd bench)"
    } else {
        lassign $tones first second
        set figures [two_tone_figures $samples $first $second]
        set line "range $name: tones at [format %.4f [expr {$first/$length/1e6}]] and\
            [format %.4f [expr {$second/$length/1e6}]] MHz, [format %.4f [expr {2*[dict get $figures tone]}]] Vpp each,\
            IM3 [format %.1f [dict get $figures im3_dbc]] dBc (lower [format %.1f [dict get $figures lower_dbc]],\
            upper [format %.1f [dict get $figures upper_dbc]]), OIP3 [format %.2f [dict get $figures oip3_vpk]] V peak;\
            transistors' THD [format %.1f [dict get $transistors thd_${name}_dbc]] dBc (thd bench)"
    }
    puts $report $line
}
close $report
puts [string trim [exec cat [file join $out $kind.txt]]]
