* an element that is no part of an extraction
.subckt unknown a vss
Rw0 a a__n0 1
L0 a__n0 a__n1 1n
X0 a__n0 b vss sky130_fd_pr__res_high_po_1p41 l=7.48
.ends unknown
