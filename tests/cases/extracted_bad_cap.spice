* extraction with a capacitance that is no number
.subckt cell vdd vss in out
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=7.48
X2 in out vss sky130_fd_pr__res_high_po_1p41 l=7.48
Cw0 in out 1.5x
.ends cell
