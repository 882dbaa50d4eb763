* maat-ladder step-gain block, one I or Q path
.subckt maat_ladder vdd vss in cm out vocm ibias clk rst_n ld a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4
+ t80 t81 t82
Xctrl vdd vss clk rst_n ld a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82
+ ra0 ra1 ra2 ra3 rlp rtos0 rtos1 rtos2 rtos3 rtos4 rt80 rt81 rt82 ladder_ctrl
Xanalog vdd vss in cm out vocm ibias ra0 ra1 ra2 ra3 rlp rtos0 rtos1 rtos2 rtos3 rtos4 rt80 rt81 rt82
+ maat_ladder_analog

* estimated wiring from the registers to the inverters and switches
Cwa0 ra0 vss 10f
Cwa1 ra1 vss 10f
Cwa2 ra2 vss 10f
Cwa3 ra3 vss 10f
Cwlp rlp vss 20f
Cwtos0 rtos0 vss 10f
Cwtos1 rtos1 vss 10f
Cwtos2 rtos2 vss 10f
Cwtos3 rtos3 vss 10f
Cwtos4 rtos4 vss 10f
Cwt80 rt80 vss 10f
Cwt81 rt81 vss 10f
Cwt82 rt82 vss 10f
.ends

* the analog path, its code pins driven by the registers
.subckt maat_ladder_analog vdd vss in cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81
+ t82
Xloops vdd vss in cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82 out fold fold
+ maat_ladder_loops
.ends

* the same circuit with the buffer loop (out to outsense) and the common-mode loop (follower to
* fold) brought out, so that the stability bench opens the top's own wiring
.subckt maat_ladder_loops vdd vss in cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81
+ t82 outsense follower fold
Xatt vdd vss in cm term a0 a1 a2 a3 t80 t81 t82 att_core
Xbuf vdd vss term out fb outsense lp ibbuf buffer
Xcm vdd vss vocm cm follower fold lp ibcm cmdrv
Xdac vdd vss cm fb tos0 tos1 tos2 tos3 tos4 ibdac osdac
Xbias vdd vss ibias ibbuf ibcm ibdac bias

* estimated wiring of the blocks still simulated as schematics; term and cm are carried by
* the extracted attenuator
Cwfb fb vss 15f
Cwout out vss 30f
.ends
