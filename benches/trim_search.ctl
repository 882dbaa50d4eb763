* trims found at 27 C and 1.8 V, then held at the corner
* a bench sets trim_gain and trim_offset to 1 for the searches it needs; a trim that is not
* searched holds its middle code (t8 4, tos 16). The ladder carries no dc current (in and cm
* sit at one level), so the gain trim leaves the offset alone, and the offset trim moves no
* ac gain.
* alterparam persists through reset, so the corner's supply is read first and restored with the
* final codes; reset restores the deck's .temp and drops every alter, so the search resets once
* and then moves the code pins by alter
op
set vdd_corner = "$&v(vdd)"
set temp_corner = "$&v(tsense)"
alterparam vdd = 1.8
alterparam lp = 0
alterparam state = 0
alterparam t8code = 4
alterparam toscode = 16
reset
option temp=27
set pin_level = 1.8
set trim_bad = 0

set t8_best = 4
if $trim_gain > 0
* 8 dB trim, least worst step error over states 8 to 15 at 10 MHz, the states that hold the
* 8 dB bit; judged on state 8 alone the code can worsen the other states. The score falls and
* rises once over the codes, so the search walks down and up from code 4 while it improves.
* State 0 does not hold the 8 dB bit, so its gain is taken once.
  alter va0 dc = 0
  alter va1 dc = 0
  alter va2 dc = 0
  alter va3 dc = 0
  op
  let trim_off = abs(v(tsense) - 27) + abs(v(vdd) - 1.8)
  if trim_off > 1e-3
    set trim_bad = 1
  end
  ac lin 1 10meg 10meg
  let gain_db = db(v(out))
  set gain_0 = "$&gain_db"
  set t8_trial = 4
.include t8_score.ctl
  set t8_best = 4
  set t8_err = $score
  foreach direction -1 1
    set t8_trial = 4
    set walking = 1
    while $walking > 0
      let next = $t8_trial + $direction
      set next_code = "$&next"
      set walking = 0
      if $next_code >= 0
        if $next_code <= 7
          set t8_trial = $next_code
.include t8_score.ctl
          if $score < $t8_err
            set t8_err = $score
            set t8_best = $t8_trial
            set walking = 1
          end
        end
      end
    end
  end
  alter va0 dc = 0
  alter va1 dc = 0
  alter va2 dc = 0
  alter va3 dc = 0
  set t8_trial = $t8_best
.include t8_pins.ctl
end

set tos_best = 16
if $trim_offset > 0
* offset trim, 5-step binary search on the mean of out - vocm in both ranges, then the
* neighbouring codes by the worse range, so one held code serves fast and low-power alike
  set tos_code = 0
  foreach weight 16 8 4 2 1
    let trial = $tos_code + $weight
    set tos_trial = "$&trial"
.include tos_pins.ctl
    set residue_sum = 0
    foreach range_pin 0 1.8
      alter vlp dc = $range_pin
      op
      let trim_off = abs(v(tsense) - 27) + abs(v(vdd) - 1.8)
      if trim_off > 1e-3
        set trim_bad = 1
      end
      let residue = $residue_sum + v(out) - v(vocm)
      set residue_sum = "$&residue"
    end
    if $residue_sum < 0
      set tos_code = $tos_trial
    end
  end
  set tos_best = $tos_code
  set tos_err = 1e9
  let lower = $tos_code - 1
  let upper = $tos_code + 1
  if lower < 0
    let lower = 0
  end
  if upper > 31
    let upper = 31
  end
  set code_lower = "$&lower"
  set code_upper = "$&upper"
  foreach code_now $code_lower $tos_code $code_upper
    set tos_trial = $code_now
.include tos_pins.ctl
    set residue_worst = 0
    foreach range_pin 0 1.8
      alter vlp dc = $range_pin
      op
      let trim_off = abs(v(tsense) - 27) + abs(v(vdd) - 1.8)
      if trim_off > 1e-3
        set trim_bad = 1
      end
      let residue = abs(v(out) - v(vocm))
      if residue > $residue_worst
        set residue_worst = "$&residue"
      end
    end
    echo "search tos $code_now worse residue $residue_worst V"
    if $residue_worst < $tos_err
      set tos_err = $residue_worst
      set tos_best = $code_now
    end
  end
end
alter vlp dc = 0

if $trim_bad > 0
  echo "Error: a trim search step did not run at 27 C and 1.8 V"
end

* final codes at the corner supply and temperature
alterparam t8code = $t8_best
alterparam toscode = $tos_best
alterparam vdd = $vdd_corner
reset
op
let final_off = abs(v(tsense) - $temp_corner) + abs(v(vdd) - $vdd_corner)
if final_off > 1e-3
  echo "Error: the held codes were not applied at the corner's supply and temperature"
end
echo "held_temp_c = $&v(tsense)"
echo "held_vdd_v = $&v(vdd)"
echo "t8_code = $t8_best"
echo "tos_code = $tos_best"
