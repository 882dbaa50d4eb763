* step accuracy of att_core alone between 1 kohm ports at 10 MHz
.param state=0
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}
.include state_pins.spice

Vdd vdd 0 {vdd}
Xatt vdd 0 in cm term a0 a1 a2 a3 t80 t81 t82 att_core

* ports
* rs is inside att_core, so the source drives in directly
Vin in 0 dc 0.41 ac 1
Vcm cm 0 dc 0.41
Cbuf term 0 0.2p

* 8 dB trim at its reset code 4
Vt80 t80 0 0
Vt81 t81 0 0
Vt82 t82 0 {vdd}

.control
set num_threads=1
set worst = 0
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state = $st
  reset
  ac lin 1 10meg 10meg
  let gain_db = db(v(term))
  set gain_now = "$&gain_db"
  if $st = 0
    set gain_ref = $gain_now
  end
  let err = abs($gain_now - ($gain_ref) + $st)
  echo "state $st gain $gain_now dB error $&err dB"
  if err > $worst
    set worst = "$&err"
  end
end

* s21 of the 0 dB state is twice v(term) over the source
let loss = -($gain_ref) - 20*log10(2)
echo "step_err_db = $worst"
echo "insertion_loss_db = $&loss"
.endc
.end
