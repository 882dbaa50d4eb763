* att_core-like extraction with two shorted dummies
.subckt cell vdd vss in out
X0 in out vss sky130_fd_pr__res_high_po_1p41 l=7.48
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=7.48
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=7.48
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 in out 1.5e-16
Cw1 out vss 2.0e-15
Cw2 out in 0.25f
Cw3 in in 1f
.ends cell
