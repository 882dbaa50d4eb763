* maat-ladder step-gain block, one I or Q path
.subckt maat_ladder vdd vss in cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82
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
