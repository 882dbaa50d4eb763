* input-referred offset of maat-ladder in both ranges, with one offset code found at 27 C and 1.8 V and held
.include prestage.spice
.include harness.spice
.include state_pins.spice
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set trim_gain = 0
set trim_offset = 1
.include trim_search.ctl

* nominal gain 1 + Rf/Rg of the buffer, Rf and Rg in 9 : 7 units
set buffer_gain = 2.2857
let upper = $tos_best + 1
if upper > 31
  let upper = $tos_best - 1
end
set code_next = "$&upper"

* trimmed and untrimmed offset in both ranges, and the dac step beside the code
set worst = 0
set worst_raw = 0
foreach range 0 1
  alterparam lp = $range
  alterparam toscode = 16
  reset
  op
  let residue_mv = 1000*(v(out) - v(vocm))/$buffer_gain
  set raw_mv = "$&residue_mv"
  alterparam toscode = $code_next
  reset
  op
  let residue_mv = 1000*(v(out) - v(vocm))/$buffer_gain
  set next_mv = "$&residue_mv"
  alterparam toscode = $tos_best
  reset
  op
  let residue_mv = 1000*(v(out) - v(vocm))/$buffer_gain
  set trim_mv = "$&residue_mv"
  let step_mv = abs($next_mv - $trim_mv)
  echo "range $range untrimmed $raw_mv mV trimmed $trim_mv mV dac step $&step_mv mV"
  let vos = abs($trim_mv)
  let vos_raw = abs($raw_mv)
  if vos > $worst
    set worst = "$&vos"
  end
  if vos_raw > $worst_raw
    set worst_raw = "$&vos_raw"
  end
  if $range = 0
    echo "dac_step_mv = $&step_mv"
    echo "vos_fast_mv = $trim_mv"
  else
    echo "vos_lp_mv = $trim_mv"
  end
end
echo "vos_mv = $worst"
echo "vos_untrimmed_mv = $worst_raw"
.endc
.end
