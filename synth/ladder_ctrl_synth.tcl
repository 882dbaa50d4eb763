yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [expr {[info exists ::env(LADDER_CTRL_NETLIST)] ? $::env(LADDER_CTRL_NETLIST) : "build/ladder_ctrl.v"}]

# lpflow cells need their own supplies and probe cells are not for logic
set dontUse {-dont_use *lpflow* -dont_use *probe*}

read_slang rtl/ladder_ctrl.sv --top ladder_ctrl
synth -top ladder_ctrl -flatten

dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $liberty {*}$dontUse
opt
abc -liberty $liberty {*}$dontUse
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

read_liberty -lib $liberty
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output
