* extraction cut off before its subcircuit line
X0 in out vss sky130_fd_pr__res_high_po_1p41 l=7.48
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=7.48
