* ladder_ctrl in icarus driving the maat_ladder model, stimulus and checks from logic.tcl
* run from the work folder, which holds ladder_ctrl_cosim.vvp, maat_ladder.osdi and logic_stim.txt,
* with the stop time written in by logic.tcl

.control
pre_osdi maat_ladder.osdi
.endc

.model mladder maat_ladder_va
* outputs follow clk by 100 ps in place of the default 1 ns, so the pins settle well inside the clock
.model ctrl d_cosim simulation="ivlng" sim_args=["ladder_ctrl_cosim.vvp"] delay=100p
.model stimulus d_source input_file="logic_stim.txt"

* code pins: the switches of the higher bits are larger and rise later, and every pin falls
* faster than any rises, so a code that sets and clears bits on one edge passes through the
* less attenuated code, as racing drivers would
.model rise0 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.6n t_fall=0.3n
.model rise1 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.8n t_fall=0.3n
.model rise2 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1.0n t_fall=0.3n
.model rise3 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1.2n t_fall=0.3n
.model pin dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.5n t_fall=0.5n

Vdd vdd 0 1.8
Vocm vocm 0 0.9

astim [clk rst_n ld a_in3 a_in2 a_in1 a_in0 lp_in tos_in4 tos_in3 tos_in2 tos_in1 tos_in0 t8_in2 t8_in1 t8_in0] stimulus
actrl [clk rst_n ld a_in3 a_in2 a_in1 a_in0 lp_in tos_in4 tos_in3 tos_in2 tos_in1 tos_in0 t8_in2 t8_in1 t8_in0]
+ [da3 da2 da1 da0 dlp dtos4 dtos3 dtos2 dtos1 dtos0 dt82 dt81 dt80] ctrl
aa0 [da0] [a0] rise0
aa1 [da1] [a1] rise1
aa2 [da2] [a2] rise2
aa3 [da3] [a3] rise3
apins [dlp dtos4 dtos3 dtos2 dtos1 dtos0 dt82 dt81 dt80] [lp tos4 tos3 tos2 tos1 tos0 t82 t81 t80] pin

* a dc input, so the output level names the state; the second model with no input gives the dc level
Vin in cm 0.25
N1 in cm out vocm a0 a1 a2 a3 lp vdd 0 mladder
Vnone inref cmref 0
N2 inref cmref ref vocm a0 a1 a2 a3 lp vdd 0 mladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps are held to 0.1 ns: longer ones are rejected across the model's code switching, and a step
* rejected after icarus has moved on stalls the shim (time reversal) or ends in timestep too small
tran 0.1n 17.5u 0 0.1n
wrdata logic_wave.txt v(out,ref) v(a3) v(a2) v(a1) v(a0) v(lp) v(tos4) v(tos3) v(tos2) v(tos1) v(tos0) v(t82) v(t81) v(t80)
.endc
.end
