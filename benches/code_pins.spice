* code pins held at dc through 1 kOhm, for the block and model decks
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}
.param state=0 lp=0 t8code=4 toscode=16 tlock=0
Vlp lps 0 {vdd*lp}
Rlp lps lp 1k
Va0 a0s 0 {vdd*bit(state, 0)}
Va1 a1s 0 {vdd*bit(state, 1)}
Va2 a2s 0 {vdd*bit(state, 2)}
Va3 a3s 0 {vdd*bit(state, 3)}
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
Vt80 t80s 0 {vdd*bit(t8code, 0)}
Vt81 t81s 0 {vdd*bit(t8code, 1)}
Vt82 t82s 0 {vdd*bit(t8code, 2)}
Rt80 t80s t80 1k
Rt81 t81s t81 1k
Rt82 t82s t82 1k
Vtos0 tos0s 0 {vdd*bit(toscode, 0)}
Vtos1 tos1s 0 {vdd*bit(toscode, 1)}
Vtos2 tos2s 0 {vdd*bit(toscode, 2)}
Vtos3 tos3s 0 {vdd*bit(toscode, 3)}
Vtos4 tos4s 0 {vdd*bit(toscode, 4)}
Rtos0 tos0s tos0 1k
Rtos1 tos1s tos1 1k
Rtos2 tos2s tos2 1k
Rtos3 tos3s tos3 1k
Rtos4 tos4s tos4 1k
