* worst step error of states 8 to 15 at 10 MHz for code t8_trial, against gain_0 of state 0
.include t8_pins.ctl
alter va3 dc = 1.8
set score = 0
foreach st 8 9 10 11 12 13 14 15
  let pin0 = 1.8*($st - 2*floor($st/2))
  let pin1 = 1.8*(floor($st/2) - 2*floor($st/4))
  let pin2 = 1.8*(floor($st/4) - 2*floor($st/8))
  alter va0 dc = $&pin0
  alter va1 dc = $&pin1
  alter va2 dc = $&pin2
  ac lin 1 10meg 10meg
  let err_st = abs(db(v(out)) - $gain_0 + $st)
  if err_st > $score
    set score = "$&err_st"
  end
end
echo "search t8 $t8_trial worst of states 8 to 15 $score dB"
