# the model of maat-ladder fitted from block simulations at this corner, then held against the
# whole transistor circuit at 10 MHz in every state and both ranges

set root [pwd]
source [file join $root benches model_fit.tcl]
source [file join $root benches run_deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VOCM SIGNOFF_VDD} {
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
set fit_frequency 10e6
set noise_band {1e3 50e6}
set head "* model bench at $env(SIGNOFF_CORNER)\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
set code_pins ".include $root/benches/code_pins.spice"

proc mhz {frequency} {
    return [format %.1f [expr {$frequency/1e6}]]
}

proc zero_text {tz} {
    if {$tz == 0} {
        return none
    }
    set text "[mhz [expr {1/(2*acos(-1)*abs($tz))}]] MHz"
    return [expr {$tz < 0 ? "$text right half-plane" : $text}]
}

# buffer alone: closed-loop gain and response, offset, input capacitance and dc transfer, both ranges;
# every point of the dc sweep falls back to source stepping (as every operating point does), so the
# sweep takes 46 points, enough for a cubic over the swing
set cm_nominal [expr {$env(SIGNOFF_VOCM)*7.0/16.0}]
set sweep_top [expr {$env(SIGNOFF_VDD)/2.0}]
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
  let gain = mag(v(out))\[0\]
  echo \"gain_\$range = \$&gain\"
  wrdata $work/buffer_{\$range}.txt mag
  ac lin 1 $fit_frequency $fit_frequency
  let h_re = real(v(out))
  let h_im = imag(v(out))
  let cin = -imag(i(vin))/(2*pi*$fit_frequency)
  echo \"h_re_\$range = \$&h_re\"
  echo \"h_im_\$range = \$&h_im\"
  echo \"cin_\$range = \$&cin\"
  dc vin 0 $sweep_top [expr {$sweep_top/45.0}]
  wrdata $work/transfer_{\$range}.txt v(out)
end
.endc
.end"
if {[catch {ngspice $work buffer $deck} output]} {
    puts stderr $output
    exit 1
}
set buffer [read_figures $output {out_dc_0 gain_0 h_re_0 h_im_0 cin_0 out_dc_1 gain_1 h_re_1 h_im_1 cin_1}]

# attenuator with the transistor cm driver, term loaded by the buffer's input; taken from v(port)
# to ground, so the cm driver's own impedance is carried in the state's response and its input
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
op
let cm_dc = v(cm)
echo \"cm_dc = \$&cm_dc\"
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
    ac dec 1 100k $fit_frequency
    let ratio = v(term)/v(port)
    let admittance = i(vmeas)/v(port)
    let low = real(ratio\[0\])
    let high_re = real(ratio\[2\])
    let high_im = imag(ratio\[2\])
    let y_re = real(admittance\[2\])
    let y_im = imag(admittance\[2\])
    echo \"low \$range \$st \$&low\"
    echo \"high_re \$range \$st \$&high_re\"
    echo \"high_im \$range \$st \$&high_im\"
    echo \"y_re \$range \$st \$&y_re\"
    echo \"y_im \$range \$st \$&y_im\"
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
set attenuator [read_figures $output {cm_dc zcm}]
foreach tag {low high_re high_im y_re y_im} {
    set table($tag) [read_table $output $tag {0 1} $states]
}

# the whole transistor circuit: 32 responses at 10 MHz, then supply current and output noise of
# each range in state 0; source stepping fails on the operating point before .noise, as in the
# noise bench, so those two take gmin stepping
set sweep_control "
.control
set num_threads=1
set wr_singlescale
foreach range 0 1
  alterparam lp = \$range
  foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam state = \$st
    reset
    ac dec 1 100k $fit_frequency
    let level = vdb(out)
    let angle = 180/pi*cph(out)
    let low_db = level\[0\]
    let high_db = level\[2\]
    let high_deg = angle\[2\]
    echo \"low \$range \$st \$&low_db\"
    echo \"high \$range \$st \$&high_db\"
    echo \"phase \$range \$st \$&high_deg\"
  end
  alterparam state = 0
  reset
  option gminsteps=1
  op
  let idd = -i(vdd)
  echo \"idd_\$range = \$&idd\"
  noise v(out) vsig dec 10 [join $noise_band { }]
  let total = 1e6*onoise_total
  echo \"noise_uvrms_\$range = \$&total\"
  setplot previous
  wrdata NOISEFILE_{\$range}.txt onoise_spectrum
  option gminsteps=0
end
.endc
.end"

set deck "$head
.include $root/benches/prestage.spice
.include $root/benches/harness.spice
.include $root/benches/state_pins.spice
Vsig sig 0 dc 0 ac 1
[string map [list NOISEFILE [file join $work noise]] $sweep_control]"
if {[catch {ngspice $work whole $deck} output]} {
    puts stderr $output
    exit 1
}
set whole [read_figures $output {idd_0 idd_1 noise_uvrms_0 noise_uvrms_1}]
set whole_db [read_table $output high {0 1} $states]
set whole_deg [read_table $output phase {0 1} $states]

# parameters: the buffer's pole pair and zero, each state's gain at 100 kHz, its pole and zero
# through its response at the fit frequency and its input admittance
set vocm $env(SIGNOFF_VOCM)
set parameters [list cm_ratio [expr {[dict get $attenuator cm_dc]/$vocm}] \
    r_cm [expr {max(1e-3, [dict get $attenuator zcm])}] gain_dc [dict get $buffer gain_0]]
set omega [expr {2*acos(-1)*$fit_frequency}]
foreach range {0 1} name $ranges {
    set gain [dict get $buffer gain_$range]
    lappend parameters vos_$name [expr {[dict get $buffer out_dc_$range]/$gain - $cm_nominal}]

    # the pair alone, fitted at 10 MHz, stands about 0.9 dB high at 70 MHz in the fast range, so a
    # zero also takes the buffer's magnitude at half its own corner
    lassign [read_sweep [file join $work buffer_$range.txt]] frequencies buffer_db
    set corner [corner_frequency $frequencies $buffer_db]
    set second [expr {$corner/2}]
    set magnitude [expr {10**(([sweep_at $frequencies $buffer_db $second] - [lindex $buffer_db 0])/20)}]
    lassign [fit_lead_pair $fit_frequency [expr {[dict get $buffer h_re_$range]/$gain}] \
        [expr {[dict get $buffer h_im_$range]/$gain}] $second $magnitude] f0 q lead
    lappend parameters f0_$name $f0 q_$name $q lead_$name $lead
    puts "range $name buffer: corner [mhz $corner] MHz, pole pair [mhz $f0] MHz q [format %.3f $q],\
        zero [zero_text $lead]"

    foreach state $states {
        set key "$range $state"
        set low [dict get $table(low) $key]
        lassign [fit_pole_zero $fit_frequency [expr {[dict get $table(high_re) $key]/$low}] \
            [expr {[dict get $table(high_im) $key]/$low}]] tp tz
        lappend parameters gain_${name}_$state [expr {$low*$gain}] tp_${name}_$state $tp tz_${name}_$state $tz \
            g_in_${name}_$state [dict get $table(y_re) $key] c_in_${name}_$state [expr {[dict get $table(y_im) $key]/$omega}]
        puts "range $name state $state attenuator: gain [format %.5f $low], pole [mhz [expr {1/(2*acos(-1)*$tp)}]] MHz,\
            zero [zero_text $tz], input [format %.1f [expr {1/[dict get $table(y_re) $key]}]] Ohm\
            [format %.3f [expr {1e12*[dict get $table(y_im) $key]/$omega}]] pF"
    }

    # output: limits and static curve from the dc transfer, centred on the full-scale swing
    lassign [read_sweep [file join $work transfer_$range.txt]] inputs outputs
    lassign [static_curve $inputs $outputs $cm_nominal 0.55] k2 k3
    set v_low [tcl::mathfunc::min {*}$outputs]
    set v_high [tcl::mathfunc::max {*}$outputs]
    set level [dict get $buffer out_dc_$range]
    check_monotonic $k2 $k3 [expr {$v_low - $level}] [expr {$v_high - $level}]
    lappend parameters v_low_$name $v_low v_high_$name $v_high k2_$name $k2 k3_$name $k3
    puts "range $name output: limits [format %.4f $v_low] to [format %.4f $v_high] V,\
        k2 [format %.4g $k2] 1/V, k3 [format %.4g $k3] 1/V2"

    # noise: flicker from the lowest point, white so that the band's total is kept through the pair
    lassign [read_sweep [file join $work noise_$range.txt]] frequencies densities
    set shaping {}
    foreach f $frequencies {
        lappend shaping [expr {[lead_pair_magnitude $f $f0 $q $lead]**2}]
    }
    lassign [flicker_fit $frequencies $densities $shaping] density flicker
    lappend parameters noise_$name $density corner_$name $flicker idd_$name [dict get $whole idd_$range]
    puts "range $name noise: [format %.2f [expr {1e9*$density}]] nV/rtHz white, flicker corner\
        [format %.1f [expr {$flicker/1e3}]] kHz, [format %.1f [dict get $whole noise_uvrms_$range]] uVrms\
        from [format %g [lindex $noise_band 0]] to [format %g [lindex $noise_band 1]] Hz"
    puts "range $name supply: [format %.4f [expr {1e3*[dict get $whole idd_$range]}]] mA"
}

set card [open [file join $work maat_ladder_model.spice] w]
puts $card "* parameters of maat_ladder_va from block simulations at $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts $card "* corner $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)"
puts $card ".model mladder maat_ladder_va"
foreach {name value} $parameters {
    puts $card "+ $name=[format %.8g $value]"
    puts "parameter $name [format %.8g $value]"
}
close $card

# the model in the same sweep
set deck "* maat-ladder model at $env(SIGNOFF_CORNER)
[model_circuit $root $osdi [file join $work maat_ladder_model.spice] $env(SIGNOFF_VDD) $vocm]
[string map [list NOISEFILE [file join $work model_noise]] $sweep_control]"
if {[catch {ngspice $work model $deck} output]} {
    puts stderr $output
    exit 1
}
set model [read_figures $output {idd_0 idd_1 noise_uvrms_0 noise_uvrms_1}]
set model_db [read_table $output high {0 1} $states]
set model_deg [read_table $output phase {0 1} $states]
set model_low [read_table $output low {0 1} $states]

set lists {whole_db {} model_db {} whole_deg {} model_deg {}}
foreach range {0 1} name $ranges {
    foreach state $states {
        set key "$range $state"
        foreach list {whole_db model_db whole_deg model_deg} {
            dict lappend lists $list [dict get [set $list] $key]
        }
        puts "range $name state $state: transistors [format %.3f [dict get $whole_db $key]] dB\
            [format %.2f [dict get $whole_deg $key]] deg, model [format %.3f [dict get $model_db $key]] dB\
            [format %.2f [dict get $model_deg $key]] deg"
    }
    puts "range $name: noise [format %.1f [dict get $whole noise_uvrms_$range]] uVrms transistors,\
        [format %.1f [dict get $model noise_uvrms_$range]] uVrms model; supply\
        [format %.4f [expr {1e3*[dict get $whole idd_$range]}]] mA transistors,\
        [format %.4f [expr {1e3*[dict get $model idd_$range]}]] mA model"
}

# full scale: the preceding stage's 1.0 Vpp in the 0 dB state, each range
set swings {}
foreach range {0 1} {
    lappend swings [expr {10**([dict get $model_low "$range 0"]/20)}]
}
puts "gain_diff_db = [format %.4f [worst_difference [dict get $lists whole_db] [dict get $lists model_db]]]"
puts "phase_diff_deg = [format %.3f [worst_phase_difference [dict get $lists whole_deg] [dict get $lists model_deg]]]"
puts "full_scale_vpp = [format %.4f [farthest_from 1.0 $swings]]"
