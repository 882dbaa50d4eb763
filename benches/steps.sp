* step accuracy of maat-ladder at 10 MHz and 100 kHz, 8 dB trim found at 27 C and 1.8 V and held, offset trim at its middle code
.include prestage.spice
.include harness.spice
.include state_pins.spice
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set trim_gain = 1
set trim_offset = 0
.include trim_search.ctl

* 16 states, both ranges, codes held
* pins change by alter from here on, with no reset, so the corner's supply and temperature stay
set worst = 0
set worst_raw = 0
set worst_100k = 0
set worst_flat = 0
set phase_low = 1e9
set phase_high = -1e9
set pin_level = $vdd_corner
foreach range 0 1
  let lp_level = $range*$vdd_corner
  alter vlp dc = $&lp_level
  foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let pin0 = $vdd_corner*($st - 2*floor($st/2))
    let pin1 = $vdd_corner*(floor($st/2) - 2*floor($st/4))
    let pin2 = $vdd_corner*(floor($st/4) - 2*floor($st/8))
    let pin3 = $vdd_corner*floor($st/8)
    alter va0 dc = $&pin0
    alter va1 dc = $&pin1
    alter va2 dc = $&pin2
    alter va3 dc = $&pin3

*   trimmed, at 100 kHz, 1 MHz and 10 MHz
    set t8_trial = $t8_best
.include t8_pins.ctl
    ac dec 1 100k 10meg
    let gain_db = db(v(out))
    let phase_deg = 180/pi*cph(v(out))
    let g100k = gain_db[0]
    let g1m = gain_db[1]
    let g10m = gain_db[2]
    let p10m = phase_deg[2]
    set gain_100k = "$&g100k"
    set gain_1m = "$&g1m"
    set gain_trim = "$&g10m"
    set phase_now = "$&p10m"

*   untrimmed, code 4, measured again only where the trim moved the code
    set gain_raw = $gain_trim
    if $t8_best <> 4
      set t8_trial = 4
.include t8_pins.ctl
      ac lin 1 10meg 10meg
      let gain_db = db(v(out))
      set gain_raw = "$&gain_db"
    end
    if $st = 0
      set ref_trim = $gain_trim
      set ref_1m = $gain_1m
      set ref_100k = $gain_100k
      set ref_raw = $gain_raw
      set ref_phase = $phase_now
    end
    let err_signed = $gain_trim - $ref_trim + $st
    let err_1m = $gain_1m - $ref_1m + $st
    let err_100k = $gain_100k - $ref_100k + $st
    let err = abs(err_signed)
    let err_low = abs(err_100k)
    let err_raw = abs($gain_raw - $ref_raw + $st)
    let flat = max(abs(err_signed - err_100k), max(abs(err_signed - err_1m), abs(err_1m - err_100k)))
    let rel_phase = $phase_now - $ref_phase
    echo "state $st lp $range gain $gain_trim dB error $&err_signed dB at 1 MHz $&err_1m dB at 100 kHz $&err_100k dB untrimmed $&err_raw dB phase $&rel_phase deg"
    if err > $worst
      set worst = "$&err"
    end
    if err_low > $worst_100k
      set worst_100k = "$&err_low"
    end
    if flat > $worst_flat
      set worst_flat = "$&flat"
    end
    if err_raw > $worst_raw
      set worst_raw = "$&err_raw"
    end
    if rel_phase < $phase_low
      set phase_low = "$&rel_phase"
    end
    if rel_phase > $phase_high
      set phase_high = "$&rel_phase"
    end
  end
end

* the loops above ran with no reset, so this operating point shows their supply and temperature
op
let held_off = abs(v(tsense) - $temp_corner) + abs(v(vdd) - $vdd_corner)
if held_off > 1e-3
  echo "Error: the states were not measured at the corner's supply and temperature"
end
echo "steps_temp_c = $&v(tsense)"
echo "steps_vdd_v = $&v(vdd)"
let spread = $phase_high - $phase_low
echo "step_err_db = $worst"
echo "step_err_untrimmed_db = $worst_raw"
echo "step_err_100k_db = $worst_100k"
echo "flatness_db = $worst_flat"
echo "phase_spread_deg = $&spread"
.endc
.end
