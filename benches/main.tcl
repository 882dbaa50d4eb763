# maat-ladder doing its job: trims found at 27 C and 1.8 V on the analog path, then a transient
# from a supply ramp in which the registers take the trims and count through the 16 states at
# 1 MHz full scale, clocked at 100 MHz in bursts around each load

set root [pwd]
source [file join $root benches model_fit.tcl]
source [file join $root benches run_deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set head "* main bench at $env(SIGNOFF_CORNER)\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"

# trim search
set deck "$head
.include $root/benches/prestage.spice
.include $root/benches/harness.spice
.include $root/benches/state_pins.spice
Vsig sig 0 dc 0 ac 1
.control
set num_threads=1
set trim_gain = 1
set trim_offset = 1
.include $root/benches/trim_search.ctl
.endc
.end"
if {[catch {ngspice $work trim $deck} output]} {
    puts stderr $output
    exit 1
}
set trims [read_figures $output {t8_code tos_code}]
set t8_code [dict get $trims t8_code]
set tos_code [dict get $trims tos_code]
puts "held codes: t8 $t8_code, tos $tos_code"

# register inputs: a_in steps 10 ns ahead of each load, ld spans the clock edge 5 ns after each
# state's start, and the clock runs in bursts of seven edges from 15 ns before that edge, which
# covers the hold of a | a_in and two edges more
set tstart 5e-6
set tstate 3e-6
set tload 4e-6
set edge 100e-12
set ld_points "0 0"
set clock_points "0 0"
foreach time [concat $tload [lmap st {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$tstart + $st*$tstate}}]] {
    append ld_points " [expr {$time - 2e-9}] 0 [expr {$time - 2e-9 + $edge}] {vdd}"
    append ld_points " [expr {$time + 8e-9}] {vdd} [expr {$time + 8e-9 + $edge}] 0"
    for {set pulse -2} {$pulse <= 4} {incr pulse} {
        set rise [expr {$time + 5e-9 + $pulse*10e-9}]
        append clock_points " $rise 0 [expr {$rise + $edge}] {vdd} [expr {$rise + 5e-9}] {vdd} [expr {$rise + 5e-9 + $edge}] 0"
    }
}
set a_sources ""
foreach bit {0 1 2 3} {
    set points "0 0"
    set level 0
    foreach st {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set next [expr {($st >> $bit) & 1}]
        if {$next != $level} {
            set time [expr {$tstart + $st*$tstate - 10e-9}]
            append points " $time [expr {$level ? "{vdd}" : 0}] [expr {$time + $edge}] [expr {$next ? "{vdd}" : 0}]"
            set level $next
        }
    }
    append a_sources "Va$bit a${bit}s 0 pwl($points)\nRa$bit a${bit}s a$bit 1k\n"
}

set deck "$head
.include $root/benches/prestage.spice
.include $root/cells/maat_ladder.spice
.include $root/benches/pins.spice
Vsig sig 0 dc 0 sin(0 0.5 1meg)
Xpre cm port sig prestage
Xdut vdd 0 port cm out vocm ibias clk rst_n ld a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82
+ maat_ladder

* clock bursts, reset released after the ramp, loads
Vclk clks 0 pwl($clock_points)
Rclk clks clk 1k
Vrst rsts 0 pwl(0 0 3u 0 [expr {3e-6 + $edge}] {vdd})
Rrst rsts rst_n 1k
Vld lds 0 pwl($ld_points)
Rld lds ld 1k
$a_sources
.control
set num_threads=1
alterparam ramp = 1
alterparam tramp = 2u
alterparam tlock = 4u
alterparam t8code = $t8_code
alterparam toscode = $tos_code
reset
save out
tran 2n 53u 0 5n

* amplitude in the last two cycles of each state
set worst = 0
set amp_0 = 1
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_from = 5e-6 + \$st*3e-6 + 1e-6
  let t_to = t_from + 2e-6
  set from_s = \"\$&t_from\"
  set to_s = \"\$&t_to\"
  meas tran level_rms rms v(out) from=\$from_s to=\$to_s
  meas tran level_avg avg v(out) from=\$from_s to=\$to_s
  let amp = sqrt(level_rms^2 - level_avg^2)
  if \$st = 0
    set amp_0 = \"\$&amp\"
  end
  let deviation = abs(20*log10(amp/\$amp_0) + \$st)
  let vpp = 2*sqrt(2)*amp
  echo \"state \$st amplitude \$&vpp Vpp, step off by \$&deviation dB\"
  if deviation > \$worst
    set worst = \"\$&deviation\"
  end
end
echo \"step_err_db = \$worst\"

* glitch: worst deviation from the settled waveform in the 100 ns after each load, the settled
* waveform being the same instants one signal period later
linearize v(out)
let dt = time\[1\] - time\[0\]
let period_points = floor(1e-6/dt + 0.5)
let window_points = floor(100e-9/dt + 0.5)
set glitch = 0
foreach st 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = floor((5e-6 + \$st*3e-6 - time\[0\])/dt + 0.5)
  let last = first + window_points
  let now = v(out)\[first, last\]
  let later = v(out)\[first + period_points, last + period_points\]
  let glitch_now = 1000*vecmax(abs(now - later))
  echo \"change to state \$st glitch \$&glitch_now mV\"
  if glitch_now > \$glitch
    set glitch = \"\$&glitch_now\"
  end
end
echo \"glitch_mv = \$glitch\"
.endc
.end"
if {[catch {ngspice $work main $deck} output]} {
    puts stderr $output
    exit 1
}
set figures [read_figures $output {step_err_db glitch_mv}]
foreach line [split $output \n] {
    if {[string match "state *" $line] || [string match "change to state *" $line]} {
        puts $line
    }
}
puts "t8_code = $t8_code"
puts "tos_code = $tos_code"
puts "step_err_db = [dict get $figures step_err_db]"
puts "glitch_mv = [dict get $figures glitch_mv]"
