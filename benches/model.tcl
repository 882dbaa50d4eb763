# the model of maat-ladder fitted from block simulations at this corner, then held against the
# whole transistor circuit at 10 MHz in every state and both ranges

set root [pwd]
source [file join $root benches model_fit.tcl]
source [file join $root benches run_deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VOCM} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set osdi [file join $root build maat_ladder.osdi]
if {![file exists $osdi]} {
    puts stderr "no compiled model at $osdi (make model)"
    exit 1
}

set states {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set ranges {fast lp}
set head "* model bench at $env(SIGNOFF_CORNER)\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
set code_pins ".include $root/benches/code_pins.spice"

# buffer alone: closed-loop gain, pole pair, offset and input capacitance, both ranges
set cm_nominal [expr {$env(SIGNOFF_VOCM)*7.0/16.0}]
set deck "$head
$code_pins
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Xbias vdd 0 ibias ibbuf vdd ibdac bias
Vcm cm 0 $cm_nominal
Vin inp 0 dc $cm_nominal ac 1
Xbuf vdd 0 inp out fb out lp ibbuf buffer
Xdac vdd 0 cm fb tos0 tos1 tos2 tos3 tos4 ibdac osdac
Cwfb fb 0 15f
Cwout out 0 30f
Cadc out 0 2p
.control
set num_threads=1
set wr_singlescale
foreach range 0 1
  alterparam lp = \$range
  reset
  op
  let out_dc = v(out)
  echo \"out_dc_\$range = \$&out_dc\"
  ac dec 40 100k 1g
  let mag = vdb(out)
  let response = mag(v(out))
  let gain = response\[0\]
  echo \"gain_\$range = \$&gain\"
  if \$range = 0
    wrdata $work/sweep_0.txt mag
  else
    wrdata $work/sweep_1.txt mag
  end
  ac lin 1 10meg 10meg
  let mag10 = vdb(out)
  let cin = -imag(i(vin))/(2*pi*1e7)
  echo \"mag10_\$range = \$&mag10\"
  echo \"cin_\$range = \$&cin\"
end
.endc
.end"
if {[catch {ngspice $work buffer $deck} output]} {
    puts stderr $output
    exit 1
}
set buffer [read_figures $output {out_dc_0 gain_0 mag10_0 cin_0 out_dc_1 gain_1 mag10_1 cin_1}]

# attenuator with the transistor cm driver, term loaded by the buffer's input
set deck "$head
.include $root/benches/prestage.spice
$code_pins
.param cin=[dict get $buffer cin_0] izcm=0
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vocm vocmsrc 0 {vocm}
Rocm vocmsrc vocm 10
Xbias vdd 0 ibias vdd ibcm vdd bias
Xcm vdd 0 vocm cm fold fold lp ibcm cmdrv
Vsig sig 0 dc 0 ac 1
Xpre cm drive sig prestage
Vmeas drive port 0
Xatt vdd 0 port cm term a0 a1 a2 a3 t80 t81 t82 att_core
Cin term 0 {cin}
Izcm 0 cm dc 0 ac {izcm}
.control
set num_threads=1
set wr_singlescale
foreach range 0 1
  alterparam lp = \$range
  if \$range = 0
    alterparam cin = [dict get $buffer cin_0]
  else
    alterparam cin = [dict get $buffer cin_1]
  end
  foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam state = \$st
    reset
    ac dec 1 100k 10meg
    let ratio = mag(v(term)/(v(port) - v(cm)))
    let low = ratio\[0\]
    let high = ratio\[2\]
    echo \"low \$range \$st \$&low\"
    echo \"high \$range \$st \$&high\"
    if \$st = 0
      let rin = mag((v(port) - v(cm))/i(vmeas))
      let rin_low = rin\[0\]
      echo \"rin_\$range = \$&rin_low\"
      op
      let cm_dc = v(cm)
      echo \"cm_dc_\$range = \$&cm_dc\"
      ac dec 40 100k 1g
      let att_db = vdb(term) - db(v(port) - v(cm))
      if \$range = 0
        wrdata $work/attenuator_0.txt att_db
      else
        wrdata $work/attenuator_1.txt att_db
      end
    end
  end
end
alterparam izcm = 1
alterparam state = 0
alterparam lp = 0
reset
ac lin 1 100k 100k
let zcm = real(v(cm))
echo \"zcm = \$&zcm\"
.endc
.end"
if {[catch {ngspice $work attenuator $deck} output]} {
    puts stderr $output
    exit 1
}
set attenuator [read_figures $output {rin_0 cm_dc_0 rin_1 cm_dc_1 zcm}]
set low [read_table $output low {0 1} $states]
set high [read_table $output high {0 1} $states]

# parameters: state gains at 100 kHz, and a pole pair for each range through the corner and the
# 10 MHz magnitude of the attenuator and buffer in state 0
set vocm $env(SIGNOFF_VOCM)
set gain_dc [dict get $buffer gain_0]
set parameters [list r_in [dict get $attenuator rin_0] \
    cm_ratio [expr {[dict get $attenuator cm_dc_0]/$vocm}] \
    r_cm [expr {max(1e-3, [dict get $attenuator zcm])}] gain_dc $gain_dc]
foreach range {0 1} name $ranges {
    set gain [dict get $buffer gain_$range]
    lappend parameters vos_$name [expr {[dict get $buffer out_dc_$range]/$gain - $cm_nominal}]
    foreach state $states {
        lappend parameters gain_${name}_$state [expr {[dict get $low "$range $state"]*$gain}]
    }
    lassign [read_sweep [file join $work sweep_$range.txt]] frequencies buffer_db
    lassign [read_sweep [file join $work attenuator_$range.txt]] attenuator_frequencies attenuator_db
    if {$frequencies ne $attenuator_frequencies} {
        error "buffer and attenuator sweeps differ in frequency"
    }
    set chain {}
    foreach b $buffer_db a $attenuator_db {
        lappend chain [expr {$b - [lindex $buffer_db 0] + $a - [lindex $attenuator_db 0]}]
    }
    set f3 [corner_frequency $frequencies $chain]
    set at_10meg [expr {[dict get $buffer mag10_$range] - 20*log10($gain)
        + 20*log10([dict get $high "$range 0"]/[dict get $low "$range 0"])}]
    lassign [fit_pole_pair $f3 10e6 [expr {10**($at_10meg/20)}]] f0 q
    lappend parameters f0_$name $f0 q_$name $q
    puts "range $name: chain corner [format %.2f [expr {$f3/1e6}]] MHz, pole pair [format %.2f [expr {$f0/1e6}]] MHz q [format %.3f $q]"
}

set card [open [file join $work maat_ladder_model.spice] w]
puts $card "* parameters of maat_ladder_va from block simulations at $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts $card "* corner $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)"
puts $card ".model mladder maat_ladder_va"
foreach {name value} $parameters {
    puts $card "+ $name=[format %.8g $value]"
}
close $card

# the same 32 gains at 10 MHz, from the whole transistor circuit and from the model
set sweep_control "
.control
set num_threads=1
foreach range 0 1
  alterparam lp = \$range
  foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam state = \$st
    reset
    ac dec 1 100k 10meg
    let level = vdb(out)
    let low_db = level\[0\]
    let high_db = level\[2\]
    echo \"low \$range \$st \$&low_db\"
    echo \"high \$range \$st \$&high_db\"
  end
end
.endc
.end"

set deck "$head
.include $root/benches/prestage.spice
.include $root/benches/harness.spice
.include $root/benches/state_pins.spice
Vsig sig 0 dc 0 ac 1
$sweep_control"
if {[catch {ngspice $work whole $deck} output]} {
    puts stderr $output
    exit 1
}
set whole [read_table $output high {0 1} $states]

set deck "* maat-ladder model at $env(SIGNOFF_CORNER)
[model_circuit $root $osdi [file join $work maat_ladder_model.spice] $env(SIGNOFF_VDD) $vocm]
$sweep_control"
if {[catch {ngspice $work model $deck} output]} {
    puts stderr $output
    exit 1
}
set model [read_table $output high {0 1} $states]
set model_low [read_table $output low {0 1} $states]

set whole_list {}
set model_list {}
foreach range {0 1} {
    foreach state $states {
        set w [dict get $whole "$range $state"]
        set m [dict get $model "$range $state"]
        lappend whole_list $w
        lappend model_list $m
        puts "range [lindex $ranges $range] state $state: transistors [format %.3f $w] dB, model [format %.3f $m] dB"
    }
}

# full scale: the preceding stage's 1.0 Vpp in the 0 dB state, each range
set swings {}
foreach range {0 1} {
    lappend swings [expr {10**([dict get $model_low "$range 0"]/20)}]
}
puts "gain_diff_db = [format %.4f [worst_difference $whole_list $model_list]]"
puts "full_scale_vpp = [format %.4f [farthest_from 1.0 $swings]]"
